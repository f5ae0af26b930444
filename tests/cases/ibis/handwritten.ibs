| sg13g2_io output pad written by hand for the parser tests
[IBIS Ver]        7.0
[File Name]       handwritten.ibs
[File Rev]        0.3
[Date]            unreleased
[Source]          Hand-written from the sg13g2_io pad netlist
                  for the iscorr parser tests.
[Notes]           Scaling factors are case sensitive: M is mega and m is milli.

                  Lines after a blank line stay in the notes.
[Comment Char]    #_char
# from here on '#' starts a comment and '|' does not
[Component]       sg13g2_io
[Manufacturer]    IHP
[Package]
# variable        typ          min          max
R_pkg             200.0mOhm    150.0m       NA
L_pkg             1.0nH        NA           2.0E-9
C_pkg             0.5pF        NA           NA
[Comment Char]    |_char
|
[Pin]  signal_name  model_name  R_pin   L_pin   C_pin
1      pad          out4ma      50m     NA      NA
2      iovdd        power
3      iovss        GND
|
[Model]           out4ma
model_type        output
Polarity          Non-Inverting
| variable        typ          min          max
C_comp            216.0fF      230.0fF      200.0fF
Vinl = 0.8V
Vinh=2.0V
Rref = 1M
Cref = 1m
Vmeas             1.65
[C_Comp_Corner]
C_comp            216.0fF      230.0fF      200.0fF
[Temperature Range]     27.0     125.0     -40.0
[voltage range]         3.3V     3.0V      3.6V
[Pullup Reference]      3.3V     3.0V      3.6V
[pulldown]
| voltage   I(typ)    I(min)    I(max)
-3.3        -30mA     -25mA     -35mA
0           0         NA        NA
1.65        20mA      NA        24mA
3.3         30mA      25mA      35mA
[PULLUP]
| voltage   I(typ)    I(min)    I(max)
-3.3        30mA      25mA      35mA
0           0         0         0
3.3         -30mA     -25mA     -35mA
[GND_Clamp]
| voltage   I(typ)    I(min)    I(max)
-3.3        -100mA    NA        NA
-0.7        -1uA      NA        NA
0           0         NA        NA
[power clamp]
| voltage   I(typ)    I(min)    I(max)
-3.3        100mA     NA        NA
0           0         NA        NA
[Ramp]
| variable        typ               min               max
dV/dt_r           1.98V/0.35ns      1.80/0.50n        NA
dV/dt_f           1.98/0.30n        NA                2.16/0.20n
R_load = 50ohm
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
V_fixture_min = 0.0
V_fixture_max = 0.0
C_fixture = 1pF
| time      V(typ)    V(min)    V(max)
0.0ns       0.0       0.0       0.0
0.5ns       1.0       0.9       1.1
1.0ns       1.65      1.5       1.8
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time      V(typ)    V(min)    V(max)
0           1.65      1.5       1.8
1e-9        0         0         0
[End]
