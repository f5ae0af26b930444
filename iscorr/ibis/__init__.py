from .model import IbisFile, Model, Pin, Ramp, Table, Waveform
from .parser import parse, parse_text, read_number
from .writer import format_number, render, write

__all__ = ["IbisFile", "Model", "Pin", "Ramp", "Table", "Waveform", "parse", "parse_text", "read_number", "format_number",
           "render", "write"]
