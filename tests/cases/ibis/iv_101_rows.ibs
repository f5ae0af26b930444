[IBIS Ver]        7.0
[File Name]       iv_101_rows.ibs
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
0           0.0000mA  NA        NA
0.033       0.0099mA  NA        NA
0.066       0.0198mA  NA        NA
0.099       0.0297mA  NA        NA
0.132       0.0396mA  NA        NA
0.165       0.0495mA  NA        NA
0.198       0.0594mA  NA        NA
0.231       0.0693mA  NA        NA
0.264       0.0792mA  NA        NA
0.297       0.0891mA  NA        NA
0.33        0.0990mA  NA        NA
0.363       0.1089mA  NA        NA
0.396       0.1188mA  NA        NA
0.429       0.1287mA  NA        NA
0.462       0.1386mA  NA        NA
0.495       0.1485mA  NA        NA
0.528       0.1584mA  NA        NA
0.561       0.1683mA  NA        NA
0.594       0.1782mA  NA        NA
0.627       0.1881mA  NA        NA
0.66        0.1980mA  NA        NA
0.693       0.2079mA  NA        NA
0.726       0.2178mA  NA        NA
0.759       0.2277mA  NA        NA
0.792       0.2376mA  NA        NA
0.825       0.2475mA  NA        NA
0.858       0.2574mA  NA        NA
0.891       0.2673mA  NA        NA
0.924       0.2772mA  NA        NA
0.957       0.2871mA  NA        NA
0.99        0.2970mA  NA        NA
1.023       0.3069mA  NA        NA
1.056       0.3168mA  NA        NA
1.089       0.3267mA  NA        NA
1.122       0.3366mA  NA        NA
1.155       0.3465mA  NA        NA
1.188       0.3564mA  NA        NA
1.221       0.3663mA  NA        NA
1.254       0.3762mA  NA        NA
1.287       0.3861mA  NA        NA
1.32        0.3960mA  NA        NA
1.353       0.4059mA  NA        NA
1.386       0.4158mA  NA        NA
1.419       0.4257mA  NA        NA
1.452       0.4356mA  NA        NA
1.485       0.4455mA  NA        NA
1.518       0.4554mA  NA        NA
1.551       0.4653mA  NA        NA
1.584       0.4752mA  NA        NA
1.617       0.4851mA  NA        NA
1.65        0.4950mA  NA        NA
1.683       0.5050mA  NA        NA
1.716       0.5149mA  NA        NA
1.749       0.5248mA  NA        NA
1.782       0.5347mA  NA        NA
1.815       0.5446mA  NA        NA
1.848       0.5545mA  NA        NA
1.881       0.5644mA  NA        NA
1.914       0.5743mA  NA        NA
1.947       0.5842mA  NA        NA
1.98        0.5941mA  NA        NA
2.013       0.6040mA  NA        NA
2.046       0.6139mA  NA        NA
2.079       0.6238mA  NA        NA
2.112       0.6337mA  NA        NA
2.145       0.6436mA  NA        NA
2.178       0.6535mA  NA        NA
2.211       0.6634mA  NA        NA
2.244       0.6733mA  NA        NA
2.277       0.6832mA  NA        NA
2.31        0.6931mA  NA        NA
2.343       0.7030mA  NA        NA
2.376       0.7129mA  NA        NA
2.409       0.7228mA  NA        NA
2.442       0.7327mA  NA        NA
2.475       0.7426mA  NA        NA
2.508       0.7525mA  NA        NA
2.541       0.7624mA  NA        NA
2.574       0.7723mA  NA        NA
2.607       0.7822mA  NA        NA
2.64        0.7921mA  NA        NA
2.673       0.8020mA  NA        NA
2.706       0.8119mA  NA        NA
2.739       0.8218mA  NA        NA
2.772       0.8317mA  NA        NA
2.805       0.8416mA  NA        NA
2.838       0.8515mA  NA        NA
2.871       0.8614mA  NA        NA
2.904       0.8713mA  NA        NA
2.937       0.8812mA  NA        NA
2.97        0.8911mA  NA        NA
3.003       0.9010mA  NA        NA
3.036       0.9109mA  NA        NA
3.069       0.9208mA  NA        NA
3.102       0.9307mA  NA        NA
3.135       0.9406mA  NA        NA
3.168       0.9505mA  NA        NA
3.201       0.9604mA  NA        NA
3.234       0.9703mA  NA        NA
3.267       0.9802mA  NA        NA
3.3         0.9901mA  NA        NA    | refused
[End]
