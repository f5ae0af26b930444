import argparse
import contextlib
import json
import math
import multiprocessing
import multiprocessing.connection
import os
import signal
import sys
import time
import traceback
from pathlib import Path

from . import IscorrError, check, extract, kit, netlist, networks, pending, results, testbench

NOT_BUILT = {"export": "iscorr-plan:commands:export", "report": "iscorr-plan:commands:report"}


def jobs_default():
    return max(1, min(len(os.sched_getaffinity(0)), 8))


class LostJob(IscorrError):
    """A job whose worker died on both of its runs."""


class RemoteTraceback(Exception):
    def __str__(self):
        return self.args[0]


def run_jobs(function, arguments, jobs, name):
    """Each job's result, stopping at the first failure, with name(*job) naming a job in messages."""
    return _outcomes(function, arguments, jobs, name, keep=False)


def gather_jobs(function, arguments, jobs, name):
    """Each job's result or its IscorrError, while any other exception ends the command."""
    return _outcomes(function, arguments, jobs, name, keep=True)


def _outcomes(function, arguments, jobs, name, keep):
    # Each job has a process of its own, so a worker that dies takes no other job with it and is named at once.
    # A shared pool breaks as a whole on one death, and it watches only the workers it knew when it last woke up.
    outcomes = {}
    for attempt in (1, 2):
        wanted = [index for index in range(len(arguments)) if index not in outcomes]
        with contextlib.closing(_processes(function, [arguments[index] for index in wanted], jobs)) as ended:
            for number, (kind, *found) in ended:
                index = wanted[number]
                if kind == "result":
                    outcomes[index] = found[0]
                    continue
                if kind == "died" and attempt == 1:
                    print(f"iscorr: the worker of {name(*arguments[index])} died with {exit_reason(found[0])}, "
                          f"so the job runs again in a fresh worker", file=sys.stderr)
                    continue
                if kind == "died":
                    error = LostJob(f"{name(*arguments[index])}: the worker died twice, the second time with {exit_reason(found[0])}")
                else:
                    error, text = found
                    error.__cause__ = RemoteTraceback(f"\n'''\n{text}'''")
                if not (keep and isinstance(error, IscorrError)):
                    raise error
                outcomes[index] = error
    return [outcomes[index] for index in range(len(arguments))]


def _processes(function, arguments, jobs):
    """(index, outcome) of each job as it ends."""
    # Each worker forks from a server that has imported iscorr and numpy once, rather than importing them for every
    # job. The server holds no ngspice session, so each worker still starts without one.
    context = multiprocessing.get_context("forkserver")
    context.set_forkserver_preload(["iscorr.check", "iscorr.extract"])
    waiting, running = list(enumerate(arguments)), {}
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                index, each = waiting.pop(0)
                reader, writer = context.Pipe(duplex=False)
                process = context.Process(target=_worker, args=(writer, function, each))
                process.start()
                writer.close()
                running[reader] = (index, process)
            for reader in multiprocessing.connection.wait(list(running)):
                index, process = running.pop(reader)
                try:
                    outcome = reader.recv()
                except EOFError:
                    outcome = None
                reader.close()
                process.join()
                yield index, outcome or ("died", process.exitcode)
    finally:
        # the caller stopped at a failure, so the jobs still running are ended
        for reader, (_, process) in running.items():
            reader.close()
            process.terminate()
            process.join()


def _worker(connection, function, arguments):
    try:
        outcome = ("result", function(*arguments))
    except BaseException as error:
        outcome = ("error", error, traceback.format_exc())
    try:
        connection.send(outcome)
    except Exception as error:
        connection.send(("error", RuntimeError(f"the worker could not send its outcome back: {error!r}"), traceback.format_exc()))
    connection.close()


def exit_reason(code):
    if code < 0:
        try:
            return f"signal {signal.Signals(-code).name}"
        except ValueError:
            return f"signal {-code}"
    return f"exit code {code}"


def check_job_name(pad, ports, corner_name, model, task, given, root="."):
    part, path = task
    return f"{pad} at {corner_name}, {part}" + (f" on {Path(path).stem}" if path else "")


def extract_job_name(pad, corner_name, root=".", r_fixture=None):
    return f"{pad} at {corner_name}"


def command_extract(options):
    from .ibis import model as ibis

    name, _ = kit.built_pad(options.pad)
    corners = kit.parse_corners(options.corner)
    columns = {corner.column for corner in corners}
    if not all(column in columns for column in ibis.COLUMNS):
        table = kit.corners().values()
        needed = [corner.name for corner in table if corner.column in ibis.COLUMNS]
        missing = [corner.name for corner in table if corner.column not in columns]
        raise IscorrError(f"extraction fills the typ, min and max columns from the corners {', '.join(needed)}; "
                          f"--corner {options.corner} leaves out {', '.join(missing)}")
    if not (math.isfinite(options.fixture) and options.fixture > 0):
        raise IscorrError(f"the fixture resistance must be positive and finite, got {options.fixture:g} ohm")
    worker_count(options.jobs)
    output = Path(options.output)
    writable_folder(output, "the output folder")
    writable_folder(output / "full", "the output folder")
    for path in (output / kit.file_name(name), output / "full" / kit.file_name(name)):
        writable_file(path, "the IBIS file")
    root = Path(".")
    for folder in ("netlist", "runs", "results", "cache"):
        writable_folder(root / "build" / folder, "the working folder")
    writable_folder(root / "build" / "results" / name, "the results folder")
    left_out = kit.pending_reasons(name, "corners")
    study = kit.pending_reasons(name, "terminations")

    netlist.ensure(root)
    started = time.time()
    measured = run_jobs(extract.extract_job, [(name, corner.name, str(root), options.fixture) for corner in corners], options.jobs,
                       extract_job_name)

    model, report = extract.assemble(name, {result["corner"]: result for result in measured}, {corner.name: corner for corner in corners},
                                     options.fixture)
    path, left = write_files(name, model, corners, left_out, study, output)
    if left:
        print(left)
    results_folder = root / "build" / "results" / name
    results_folder.mkdir(parents=True, exist_ok=True)
    (results_folder / "extract.json").write_text(json.dumps(report, indent=1, default=float) + "\n")
    print(f"wrote {path} in {time.time() - started:.1f} s")
    if options.fixture == testbench.R_FIXTURE:
        print(f"  R_fixture {options.fixture:g} ohm, the value that the manual's rule sets for every pad")
    else:
        print(f"  R_fixture {options.fixture:g} ohm, a trial value; judge it on networks outside the gate and the termination study")
    for table, entry in report["tables"].items():
        print(f"  {table:12s} {entry['points']:4d} points, interpolation within {entry['error_pct']:.3f} % of full scale")
    for wave, entry in report["waveforms"].items():
        print(f"  {wave:16s} {entry['points']:4d} points, interpolation within {entry['error_pct']:.3f} % of the swing, "
              f"finest step {entry['step_ps']:.4g} ps, moved at most {entry['movement_pct']:.3f} % of the swing from the run at twice the step")
    for column, entry in report["ccomp"].items():
        print(f"  C_comp {column}  {entry['value'] * 1e15:.1f} fF")
        for bias, value, reference in entry["outliers"]:
            print(f"    bias point {bias:.3f} V reads {value * 1e15:.1f} fF against {reference * 1e15:.1f} fF at its neighbours; left out of the mean")
    return 0


def write_files(name, model, corners, left_out, study, output):
    """The path of the file that holds the model, and a line on what was left out of it or None."""
    from .ibis import writer

    table = kit.corners()
    missed = sorted(table[corner].column for corner in left_out if corner in table)
    written, full = output / kit.file_name(name), output / "full" / kit.file_name(name)
    full.parent.mkdir(parents=True, exist_ok=True)
    if not missed:
        full.unlink(missing_ok=True)
        return writer.write(component(name, model, corners, {}, study, {}), written), None

    # The full file keeps every column, so that CI can go on checking the missed corners without gating.
    path = writer.write(component(name, model, corners, {}, study, left_out), full)
    if "typ" in missed:
        written.unlink(missing_ok=True)
        return path, f"{name} misses a bound of the check at typ, so no file of it is written (signoff/pending); {path} keeps every column"
    reasons = {table[corner].column: reason for corner, reason in left_out.items()}
    return (writer.write(component(name, extract.without_columns(model, missed), corners, reasons, study, {}), written),
            f"the {', '.join(missed)} column of {name} misses a bound of the check and is written as NA (signoff/pending); {path} keeps it")


def component(name, model, corners, missed, study, unmet):
    """missed is {column: pending reason} of the NA columns, study {item: pending reason} of the study misses, and
    unmet {corner: pending reason} of the corners of the model that miss the gate."""
    from .ibis import model as ibis

    gate = len(networks.networks())
    notes = [("Package left out. typ, min and max are the typ, slow and fast corners. C_comp is ordered by value over "
              "the columns that are written; [C Comp Corner] pairs it with the corners."),
             (f"Correlated by iscorr check on the {gate} networks of the specification's form, a series resistor, a lossless "
              "line and a probe capacitance with no DC path at the far end.")]
    if unmet:
        notes.append(f"This model misses the specification's accuracy bound and is not signed off: {unmet_errors(name, unmet)}.")
    for column, reason in sorted(missed.items()):
        notes.append(f"The {column} column is NA because its corner misses a bound of the check ({reason.split(' (')[0]}); "
                     f"readers fall back to typ there.")
    if study:
        errors = {item: kit.stated_error(reason) for item, reason in study.items()}
        item = max(errors, key=lambda each: abs(errors[each][0]))
        corner, network, metric = item.split("/")
        value, unit = errors[item]
        notes.append(f"On loads with a DC path at the far end, outside that form, the worst error of the termination study is "
                     f"{metric} {value:+.2f} {unit} on {network} at the {corner} corner.")
    else:
        notes.append("No termination study miss of this pad stands open, so its loads with a DC path at the far end are within the bounds.")
    return ibis.IbisFile(
        ibis_ver="7.0", file_name=kit.file_name(name), component=name, manufacturer="IHP (sg13g2_io library of the ihp-sg13g2 kit)",
        models={name: model}, pins=[ibis.Pin("pad", "pad", name), ibis.Pin("iovdd", "iovdd", "POWER"), ibis.Pin("iovss", "iovss", "GND")],
        package={"R_pkg": {"typ": 0.0}, "L_pkg": {"typ": 0.0}, "C_pkg": {"typ": 0.0}}, file_rev="1.0", date=time.strftime("%Y-%m-%d"),
        source=f"iscorr extract from ngspice runs of the kit netlist at the corners {', '.join(corner.name for corner in corners)}",
        notes=" ".join(notes))


def unmet_errors(name, unmet):
    """Each missed corner's error as its pending row states it, in the order of the corner table."""
    errors, previous = [], None
    for corner in (corner for corner in kit.corners() if corner in unmet):
        try:
            metric, value, unit, network = pending.stated(unmet[corner])
        except IscorrError as error:
            raise IscorrError(f"the pending row of {name} at {corner} {error}") from None
        where = f" on {network}" if network else ""
        figure = f"{value:+.2f} {unit}"
        errors.append(f"{figure} at {corner}" if (metric, network) == previous else f"{metric} error {figure}{where} at {corner}")
        previous = metric, network
    return ", ".join(errors)


def worker_count(jobs):
    if jobs < 1:
        raise IscorrError(f"-j takes a count of one or more workers, got {jobs}")
    return jobs


def writable_folder(path, what):
    """A folder that does not exist yet passes when it can be made."""
    path = Path(path)
    existing = path
    while not (existing.exists() or existing.is_symlink()) and existing.parts:
        existing = existing.parent
    shown = existing if existing.parts else Path.cwd()
    if not existing.is_dir():
        raise IscorrError(f"{what} {path} is a file" if existing == path else f"{what} {path} cannot be made, since {shown} is a file")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise IscorrError(f"{what} {path} is not writable" if existing == path else
                          f"{what} {path} cannot be made in {shown}, which is not writable")
    return path


def writable_file(path, what):
    path = Path(path)
    if path.is_dir():
        raise IscorrError(f"{what} {path} is a folder")
    if path.exists() and not os.access(path, os.W_OK):
        raise IscorrError(f"{what} {path} is not writable")
    return path


def readable_file(path, what):
    path = Path(path)
    if path.is_dir():
        raise IscorrError(f"{what} {path} is a folder")
    if not path.exists():
        raise IscorrError(f"{what} {path} does not exist")
    try:
        with path.open("rb"):
            pass
    except OSError as error:
        raise IscorrError(f"{what} {path} cannot be read: {error.strerror}") from None
    return path


def find_file(given):
    path = Path(given)
    if path.exists():
        return readable_file(path, "the IBIS file"), False
    lower = path.with_name(path.name.lower())
    if lower.exists():
        return readable_file(lower, "the IBIS file"), True
    raise IscorrError(f"no IBIS file {given}")


def model_of(component):
    pads = {name.lower(): name for name in kit.pads()}
    for name, model in component.models.items():
        if name.lower() in pads:
            return pads[name.lower()], model
    if component.component.lower() in pads and len(component.models) == 1:
        return pads[component.component.lower()], next(iter(component.models.values()))
    raise IscorrError(f"{component.path}: no [Model] is named after a kit pad ({', '.join(component.models)})")


def signoff_setting():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        return None
    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise IscorrError("SIGNOFF_CORNER is set without SIGNOFF_HEADER and SIGNOFF_NETLIST")
    readable_file(cells, "SIGNOFF_NETLIST")
    return corner, readable_file(header, "SIGNOFF_HEADER").read_text(), Path(cells)


def command_check(options):
    from .ibis import parser

    parts = check_parts(options)
    worker_count(options.jobs)
    path, renamed = find_file(options.file)
    component = parser.parse(path, any_case=renamed or path.name != path.name.lower())
    pad, model = model_of(component)
    _, ports = kit.pad(pad)
    for given in options.net or ():
        readable_file(given, "the network file")
    paths = networks.networks(options.net)
    setting = signoff_setting()
    working = netlist.path(Path("."))
    building = not working.exists()
    if building:
        writable_folder(working.parent, "the working folder")
    else:
        readable_file(netlist.require(Path(".")), "the working netlist")
    for folder in ("runs", "results", "cache"):
        writable_folder(Path("build") / folder, "the working folder")
    if setting:
        corner_name, header, cells = setting
        corners = [kit.corner(corner_name)]
        for name, value in (("VDD", corners[0].vdd), ("IOVDD", corners[0].iovdd), ("TEMP", corners[0].temp)):
            stated = os.environ.get(f"SIGNOFF_{name}")
            if stated is None:
                continue
            try:
                number = float(stated)
            except ValueError:
                raise IscorrError(f"SIGNOFF_{name} is '{stated}', which is not a number") from None
            if not abs(number - value) <= 1e-9:
                raise IscorrError(f"SIGNOFF_{name} is {stated} at corner {corner_name}, but the corner table gives {value:g}")
        given = {corner_name: (header, str(cells))}
    else:
        corners = kit.parse_corners(options.corner) if options.corner else list(kit.corners().values())
        given = {}
    written = [corner for corner in corners if check.has_column(model, corner.column)]
    for corner in corners:
        if corner not in written:
            print(f"column {corner.column} of {model.name} is NA in this file, so corner {corner.name} is not checked")
    if not written:
        raise IscorrError(f"{path}: none of the asked corners has a column in this file")
    corners = written
    for corner in corners:
        writable_folder(Path("build") / "results" / pad / corner.name, "the results folder")
    bounds = kit.bounds()
    needed = bounds["well_posed_points"][0] if "well_posed_points" in bounds else None
    if needed is None:
        raise IscorrError(f"{kit.LIMITS}: no spec row sets the least count of well-posed points")
    if options.net:
        needed = min(needed, len(paths))

    # The working netlist derives from the kit alone, so a check of a vendor's file writes a missing one rather than
    # asking for an extraction. An existing one is never written again, so that a planted netlist fault survives.
    if building:
        netlist.ensure(Path("."))

    # The stored parts name the bytes that were parsed and the method as the jobs start, so that a file or a project
    # rewritten while the check runs never lends its name to figures of the one before.
    stamps = {corner.name: results.stamp(path, component.sha256, ".", corner.name, bounds, given.get(corner.name), options.net)
              for corner in corners}
    print(f"iscorr check of {path}{' (the kit spelling ' + options.file + ' names this file)' if renamed else ''}, model {model.name}")
    study = [str(one) for one in networks.study_networks()] if "study" in parts else []
    tasks = []
    for corner in corners:
        if "tables" in parts:
            tasks.append((corner, ("tables", None)))
        tasks += [(corner, ("playback", str(one))) for one in paths] if "playback" in parts else []
        tasks += [(corner, ("study", one)) for one in study]
    outcomes = gather_jobs(check.check_job, [(pad, ports, corner.name, model, task, given.get(corner.name), ".") for corner, task in tasks],
                           options.jobs, check_job_name)
    states, failures = [], []
    for corner in corners:
        mine = [(task[0], outcome) for (each, task), outcome in zip(tasks, outcomes) if each == corner]
        broken = [(task, outcome) for (each, task), outcome in zip(tasks, outcomes) if each == corner and isinstance(outcome, IscorrError)]
        if broken:
            task, error = broken[0]
            failures.append(str(error) if str(error).startswith(pad) else f"{check_job_name(pad, ports, corner.name, model, task, None)}: {error}")
            continue
        outcome = check.corner_result(mine)
        decision = check.verdict(outcome, bounds, needed) if {"tables", "playback"} & set(parts) else None
        check.report(outcome, sys.stdout, decision, bounds)
        results.store(outcome, stamps[corner.name], bounds, needed)
        if decision:
            states.append(decision[0])
        if setting:
            for name, value in check.figures(outcome).items():
                print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")
    for message in failures:
        print(f"iscorr: {message}", file=sys.stderr)
    if failures:
        return 2
    if setting:
        return 0
    return 0 if all(state == "pass" for state in states) else 1


def check_parts(options):
    """The parts asked for, in the order of check.PARTS."""
    if options.part:
        asked = [part.strip() for part in options.part.split(",") if part.strip()]
        unknown = [part for part in asked if part not in check.PARTS]
        if unknown or not asked:
            raise IscorrError(f"--part takes {', '.join(check.PARTS)}, with commas between them; got '{options.part}'")
        if options.net and "study" in asked:
            raise IscorrError("--net names the networks of the playback, so it cannot run the termination study")
        return [part for part in check.PARTS if part in asked]
    return ["tables", "playback"] if options.net else list(check.PARTS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iscorr", description="IBIS extraction and correlation for the sg13g2_io pads")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("extract", help="extract the IBIS file of one pad")
    one.add_argument("--pad", required=True)
    one.add_argument("--corner", default="typ,slow,fast")
    one.add_argument("-o", "--output", default="build/ibis")
    one.add_argument("--fixture", type=float, default=testbench.R_FIXTURE, help="R_fixture of the V-t tables in ohm")
    one.add_argument("-j", "--jobs", type=int, default=jobs_default())
    two = commands.add_parser("check", help="check an IBIS file against the transistor pad")
    two.add_argument("file")
    two.add_argument("--net", action="append")
    two.add_argument("--corner")
    two.add_argument("--part", help="tables, playback or study, with commas between them (default: all three)")
    two.add_argument("--pkg", choices=("on", "off"))
    two.add_argument("-j", "--jobs", type=int, default=jobs_default())
    for name in NOT_BUILT:
        commands.add_parser(name, help=f"{name} (not built yet)")
    options = parser.parse_args(argv)
    try:
        if options.command == "extract":
            return command_extract(options)
        if options.command == "check":
            if options.pkg:
                raise IscorrError("check --pkg is not built yet; it stands on signoff/pending as iscorr-plan:commands:pkg")
            return command_check(options)
        raise IscorrError(f"iscorr {options.command} is not built yet; it stands on signoff/pending as {NOT_BUILT[options.command]}")
    except IscorrError as error:
        print(f"iscorr: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        # A file that cannot be read or written is bad input, not a crash, when the error names it.
        if error.filename is None:
            traceback.print_exc()
        else:
            print(f"iscorr: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    except Exception:
        # a crash is a failed run, never a miss of the model, so it takes the exit status of bad input
        traceback.print_exc()
        return 2
