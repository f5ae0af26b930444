[IBIS Ver]        7.0
[File Name]       missing_end.ibs
[File Rev]        1.0
|
[Component]       sg13g2_io
[Manufacturer]    IHP
[Package]
| variable        typ          min          max
R_pkg             200.0mOhm    NA           NA
L_pkg             1.0nH        NA           NA
C_pkg             500.0fF      NA           NA
|
[Pin]  signal_name  model_name
1      pad          out4ma
2      iovdd        POWER
3      iovss        GND
|
[Model]           out4ma
Model_type        Output
| variable        typ          min          max
C_comp            216.0fF      200.0fF      230.0fF
[Voltage Range]   3.3V         3.0V         3.6V
[Pulldown]
| voltage   I(typ)    I(min)    I(max)
-3.3        -30mA     -25mA     -35mA
0           0         0         0
3.3         30mA      25mA      35mA
| refused: the file stops here without [End]
