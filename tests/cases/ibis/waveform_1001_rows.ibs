[IBIS Ver]        7.0
[File Name]       waveform_1001_rows.ibs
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
[Rising Waveform]
R_fixture = 50
V_fixture = 0
| time      V(typ)    V(min)    V(max)
0p          0.0000    NA        NA
2p          0.0010    NA        NA
4p          0.0020    NA        NA
6p          0.0030    NA        NA
8p          0.0040    NA        NA
10p         0.0050    NA        NA
12p         0.0060    NA        NA
14p         0.0070    NA        NA
16p         0.0080    NA        NA
18p         0.0090    NA        NA
20p         0.0100    NA        NA
22p         0.0110    NA        NA
24p         0.0120    NA        NA
26p         0.0130    NA        NA
28p         0.0140    NA        NA
30p         0.0150    NA        NA
32p         0.0160    NA        NA
34p         0.0170    NA        NA
36p         0.0180    NA        NA
38p         0.0190    NA        NA
40p         0.0200    NA        NA
42p         0.0210    NA        NA
44p         0.0220    NA        NA
46p         0.0230    NA        NA
48p         0.0240    NA        NA
50p         0.0250    NA        NA
52p         0.0260    NA        NA
54p         0.0270    NA        NA
56p         0.0280    NA        NA
58p         0.0290    NA        NA
60p         0.0300    NA        NA
62p         0.0310    NA        NA
64p         0.0320    NA        NA
66p         0.0330    NA        NA
68p         0.0340    NA        NA
70p         0.0350    NA        NA
72p         0.0360    NA        NA
74p         0.0370    NA        NA
76p         0.0380    NA        NA
78p         0.0390    NA        NA
80p         0.0400    NA        NA
82p         0.0410    NA        NA
84p         0.0420    NA        NA
86p         0.0430    NA        NA
88p         0.0440    NA        NA
90p         0.0450    NA        NA
92p         0.0460    NA        NA
94p         0.0470    NA        NA
96p         0.0480    NA        NA
98p         0.0490    NA        NA
100p        0.0500    NA        NA
102p        0.0509    NA        NA
104p        0.0519    NA        NA
106p        0.0529    NA        NA
108p        0.0539    NA        NA
110p        0.0549    NA        NA
112p        0.0559    NA        NA
114p        0.0569    NA        NA
116p        0.0579    NA        NA
118p        0.0589    NA        NA
120p        0.0599    NA        NA
122p        0.0609    NA        NA
124p        0.0619    NA        NA
126p        0.0629    NA        NA
128p        0.0639    NA        NA
130p        0.0649    NA        NA
132p        0.0659    NA        NA
134p        0.0669    NA        NA
136p        0.0679    NA        NA
138p        0.0689    NA        NA
140p        0.0699    NA        NA
142p        0.0709    NA        NA
144p        0.0719    NA        NA
146p        0.0729    NA        NA
148p        0.0739    NA        NA
150p        0.0749    NA        NA
152p        0.0759    NA        NA
154p        0.0769    NA        NA
156p        0.0779    NA        NA
158p        0.0789    NA        NA
160p        0.0799    NA        NA
162p        0.0809    NA        NA
164p        0.0819    NA        NA
166p        0.0829    NA        NA
168p        0.0839    NA        NA
170p        0.0849    NA        NA
172p        0.0859    NA        NA
174p        0.0869    NA        NA
176p        0.0879    NA        NA
178p        0.0889    NA        NA
180p        0.0899    NA        NA
182p        0.0909    NA        NA
184p        0.0919    NA        NA
186p        0.0929    NA        NA
188p        0.0939    NA        NA
190p        0.0949    NA        NA
192p        0.0959    NA        NA
194p        0.0969    NA        NA
196p        0.0979    NA        NA
198p        0.0989    NA        NA
200p        0.0999    NA        NA
202p        0.1009    NA        NA
204p        0.1019    NA        NA
206p        0.1029    NA        NA
208p        0.1039    NA        NA
210p        0.1049    NA        NA
212p        0.1059    NA        NA
214p        0.1069    NA        NA
216p        0.1079    NA        NA
218p        0.1089    NA        NA
220p        0.1099    NA        NA
222p        0.1109    NA        NA
224p        0.1119    NA        NA
226p        0.1129    NA        NA
228p        0.1139    NA        NA
230p        0.1149    NA        NA
232p        0.1159    NA        NA
234p        0.1169    NA        NA
236p        0.1179    NA        NA
238p        0.1189    NA        NA
240p        0.1199    NA        NA
242p        0.1209    NA        NA
244p        0.1219    NA        NA
246p        0.1229    NA        NA
248p        0.1239    NA        NA
250p        0.1249    NA        NA
252p        0.1259    NA        NA
254p        0.1269    NA        NA
256p        0.1279    NA        NA
258p        0.1289    NA        NA
260p        0.1299    NA        NA
262p        0.1309    NA        NA
264p        0.1319    NA        NA
266p        0.1329    NA        NA
268p        0.1339    NA        NA
270p        0.1349    NA        NA
272p        0.1359    NA        NA
274p        0.1369    NA        NA
276p        0.1379    NA        NA
278p        0.1389    NA        NA
280p        0.1399    NA        NA
282p        0.1409    NA        NA
284p        0.1419    NA        NA
286p        0.1429    NA        NA
288p        0.1439    NA        NA
290p        0.1449    NA        NA
292p        0.1459    NA        NA
294p        0.1469    NA        NA
296p        0.1479    NA        NA
298p        0.1489    NA        NA
300p        0.1499    NA        NA
302p        0.1508    NA        NA
304p        0.1518    NA        NA
306p        0.1528    NA        NA
308p        0.1538    NA        NA
310p        0.1548    NA        NA
312p        0.1558    NA        NA
314p        0.1568    NA        NA
316p        0.1578    NA        NA
318p        0.1588    NA        NA
320p        0.1598    NA        NA
322p        0.1608    NA        NA
324p        0.1618    NA        NA
326p        0.1628    NA        NA
328p        0.1638    NA        NA
330p        0.1648    NA        NA
332p        0.1658    NA        NA
334p        0.1668    NA        NA
336p        0.1678    NA        NA
338p        0.1688    NA        NA
340p        0.1698    NA        NA
342p        0.1708    NA        NA
344p        0.1718    NA        NA
346p        0.1728    NA        NA
348p        0.1738    NA        NA
350p        0.1748    NA        NA
352p        0.1758    NA        NA
354p        0.1768    NA        NA
356p        0.1778    NA        NA
358p        0.1788    NA        NA
360p        0.1798    NA        NA
362p        0.1808    NA        NA
364p        0.1818    NA        NA
366p        0.1828    NA        NA
368p        0.1838    NA        NA
370p        0.1848    NA        NA
372p        0.1858    NA        NA
374p        0.1868    NA        NA
376p        0.1878    NA        NA
378p        0.1888    NA        NA
380p        0.1898    NA        NA
382p        0.1908    NA        NA
384p        0.1918    NA        NA
386p        0.1928    NA        NA
388p        0.1938    NA        NA
390p        0.1948    NA        NA
392p        0.1958    NA        NA
394p        0.1968    NA        NA
396p        0.1978    NA        NA
398p        0.1988    NA        NA
400p        0.1998    NA        NA
402p        0.2008    NA        NA
404p        0.2018    NA        NA
406p        0.2028    NA        NA
408p        0.2038    NA        NA
410p        0.2048    NA        NA
412p        0.2058    NA        NA
414p        0.2068    NA        NA
416p        0.2078    NA        NA
418p        0.2088    NA        NA
420p        0.2098    NA        NA
422p        0.2108    NA        NA
424p        0.2118    NA        NA
426p        0.2128    NA        NA
428p        0.2138    NA        NA
430p        0.2148    NA        NA
432p        0.2158    NA        NA
434p        0.2168    NA        NA
436p        0.2178    NA        NA
438p        0.2188    NA        NA
440p        0.2198    NA        NA
442p        0.2208    NA        NA
444p        0.2218    NA        NA
446p        0.2228    NA        NA
448p        0.2238    NA        NA
450p        0.2248    NA        NA
452p        0.2258    NA        NA
454p        0.2268    NA        NA
456p        0.2278    NA        NA
458p        0.2288    NA        NA
460p        0.2298    NA        NA
462p        0.2308    NA        NA
464p        0.2318    NA        NA
466p        0.2328    NA        NA
468p        0.2338    NA        NA
470p        0.2348    NA        NA
472p        0.2358    NA        NA
474p        0.2368    NA        NA
476p        0.2378    NA        NA
478p        0.2388    NA        NA
480p        0.2398    NA        NA
482p        0.2408    NA        NA
484p        0.2418    NA        NA
486p        0.2428    NA        NA
488p        0.2438    NA        NA
490p        0.2448    NA        NA
492p        0.2458    NA        NA
494p        0.2468    NA        NA
496p        0.2478    NA        NA
498p        0.2488    NA        NA
500p        0.2498    NA        NA
502p        0.2507    NA        NA
504p        0.2517    NA        NA
506p        0.2527    NA        NA
508p        0.2537    NA        NA
510p        0.2547    NA        NA
512p        0.2557    NA        NA
514p        0.2567    NA        NA
516p        0.2577    NA        NA
518p        0.2587    NA        NA
520p        0.2597    NA        NA
522p        0.2607    NA        NA
524p        0.2617    NA        NA
526p        0.2627    NA        NA
528p        0.2637    NA        NA
530p        0.2647    NA        NA
532p        0.2657    NA        NA
534p        0.2667    NA        NA
536p        0.2677    NA        NA
538p        0.2687    NA        NA
540p        0.2697    NA        NA
542p        0.2707    NA        NA
544p        0.2717    NA        NA
546p        0.2727    NA        NA
548p        0.2737    NA        NA
550p        0.2747    NA        NA
552p        0.2757    NA        NA
554p        0.2767    NA        NA
556p        0.2777    NA        NA
558p        0.2787    NA        NA
560p        0.2797    NA        NA
562p        0.2807    NA        NA
564p        0.2817    NA        NA
566p        0.2827    NA        NA
568p        0.2837    NA        NA
570p        0.2847    NA        NA
572p        0.2857    NA        NA
574p        0.2867    NA        NA
576p        0.2877    NA        NA
578p        0.2887    NA        NA
580p        0.2897    NA        NA
582p        0.2907    NA        NA
584p        0.2917    NA        NA
586p        0.2927    NA        NA
588p        0.2937    NA        NA
590p        0.2947    NA        NA
592p        0.2957    NA        NA
594p        0.2967    NA        NA
596p        0.2977    NA        NA
598p        0.2987    NA        NA
600p        0.2997    NA        NA
602p        0.3007    NA        NA
604p        0.3017    NA        NA
606p        0.3027    NA        NA
608p        0.3037    NA        NA
610p        0.3047    NA        NA
612p        0.3057    NA        NA
614p        0.3067    NA        NA
616p        0.3077    NA        NA
618p        0.3087    NA        NA
620p        0.3097    NA        NA
622p        0.3107    NA        NA
624p        0.3117    NA        NA
626p        0.3127    NA        NA
628p        0.3137    NA        NA
630p        0.3147    NA        NA
632p        0.3157    NA        NA
634p        0.3167    NA        NA
636p        0.3177    NA        NA
638p        0.3187    NA        NA
640p        0.3197    NA        NA
642p        0.3207    NA        NA
644p        0.3217    NA        NA
646p        0.3227    NA        NA
648p        0.3237    NA        NA
650p        0.3247    NA        NA
652p        0.3257    NA        NA
654p        0.3267    NA        NA
656p        0.3277    NA        NA
658p        0.3287    NA        NA
660p        0.3297    NA        NA
662p        0.3307    NA        NA
664p        0.3317    NA        NA
666p        0.3327    NA        NA
668p        0.3337    NA        NA
670p        0.3347    NA        NA
672p        0.3357    NA        NA
674p        0.3367    NA        NA
676p        0.3377    NA        NA
678p        0.3387    NA        NA
680p        0.3397    NA        NA
682p        0.3407    NA        NA
684p        0.3417    NA        NA
686p        0.3427    NA        NA
688p        0.3437    NA        NA
690p        0.3447    NA        NA
692p        0.3457    NA        NA
694p        0.3467    NA        NA
696p        0.3477    NA        NA
698p        0.3487    NA        NA
700p        0.3497    NA        NA
702p        0.3506    NA        NA
704p        0.3516    NA        NA
706p        0.3526    NA        NA
708p        0.3536    NA        NA
710p        0.3546    NA        NA
712p        0.3556    NA        NA
714p        0.3566    NA        NA
716p        0.3576    NA        NA
718p        0.3586    NA        NA
720p        0.3596    NA        NA
722p        0.3606    NA        NA
724p        0.3616    NA        NA
726p        0.3626    NA        NA
728p        0.3636    NA        NA
730p        0.3646    NA        NA
732p        0.3656    NA        NA
734p        0.3666    NA        NA
736p        0.3676    NA        NA
738p        0.3686    NA        NA
740p        0.3696    NA        NA
742p        0.3706    NA        NA
744p        0.3716    NA        NA
746p        0.3726    NA        NA
748p        0.3736    NA        NA
750p        0.3746    NA        NA
752p        0.3756    NA        NA
754p        0.3766    NA        NA
756p        0.3776    NA        NA
758p        0.3786    NA        NA
760p        0.3796    NA        NA
762p        0.3806    NA        NA
764p        0.3816    NA        NA
766p        0.3826    NA        NA
768p        0.3836    NA        NA
770p        0.3846    NA        NA
772p        0.3856    NA        NA
774p        0.3866    NA        NA
776p        0.3876    NA        NA
778p        0.3886    NA        NA
780p        0.3896    NA        NA
782p        0.3906    NA        NA
784p        0.3916    NA        NA
786p        0.3926    NA        NA
788p        0.3936    NA        NA
790p        0.3946    NA        NA
792p        0.3956    NA        NA
794p        0.3966    NA        NA
796p        0.3976    NA        NA
798p        0.3986    NA        NA
800p        0.3996    NA        NA
802p        0.4006    NA        NA
804p        0.4016    NA        NA
806p        0.4026    NA        NA
808p        0.4036    NA        NA
810p        0.4046    NA        NA
812p        0.4056    NA        NA
814p        0.4066    NA        NA
816p        0.4076    NA        NA
818p        0.4086    NA        NA
820p        0.4096    NA        NA
822p        0.4106    NA        NA
824p        0.4116    NA        NA
826p        0.4126    NA        NA
828p        0.4136    NA        NA
830p        0.4146    NA        NA
832p        0.4156    NA        NA
834p        0.4166    NA        NA
836p        0.4176    NA        NA
838p        0.4186    NA        NA
840p        0.4196    NA        NA
842p        0.4206    NA        NA
844p        0.4216    NA        NA
846p        0.4226    NA        NA
848p        0.4236    NA        NA
850p        0.4246    NA        NA
852p        0.4256    NA        NA
854p        0.4266    NA        NA
856p        0.4276    NA        NA
858p        0.4286    NA        NA
860p        0.4296    NA        NA
862p        0.4306    NA        NA
864p        0.4316    NA        NA
866p        0.4326    NA        NA
868p        0.4336    NA        NA
870p        0.4346    NA        NA
872p        0.4356    NA        NA
874p        0.4366    NA        NA
876p        0.4376    NA        NA
878p        0.4386    NA        NA
880p        0.4396    NA        NA
882p        0.4406    NA        NA
884p        0.4416    NA        NA
886p        0.4426    NA        NA
888p        0.4436    NA        NA
890p        0.4446    NA        NA
892p        0.4456    NA        NA
894p        0.4466    NA        NA
896p        0.4476    NA        NA
898p        0.4486    NA        NA
900p        0.4496    NA        NA
902p        0.4505    NA        NA
904p        0.4515    NA        NA
906p        0.4525    NA        NA
908p        0.4535    NA        NA
910p        0.4545    NA        NA
912p        0.4555    NA        NA
914p        0.4565    NA        NA
916p        0.4575    NA        NA
918p        0.4585    NA        NA
920p        0.4595    NA        NA
922p        0.4605    NA        NA
924p        0.4615    NA        NA
926p        0.4625    NA        NA
928p        0.4635    NA        NA
930p        0.4645    NA        NA
932p        0.4655    NA        NA
934p        0.4665    NA        NA
936p        0.4675    NA        NA
938p        0.4685    NA        NA
940p        0.4695    NA        NA
942p        0.4705    NA        NA
944p        0.4715    NA        NA
946p        0.4725    NA        NA
948p        0.4735    NA        NA
950p        0.4745    NA        NA
952p        0.4755    NA        NA
954p        0.4765    NA        NA
956p        0.4775    NA        NA
958p        0.4785    NA        NA
960p        0.4795    NA        NA
962p        0.4805    NA        NA
964p        0.4815    NA        NA
966p        0.4825    NA        NA
968p        0.4835    NA        NA
970p        0.4845    NA        NA
972p        0.4855    NA        NA
974p        0.4865    NA        NA
976p        0.4875    NA        NA
978p        0.4885    NA        NA
980p        0.4895    NA        NA
982p        0.4905    NA        NA
984p        0.4915    NA        NA
986p        0.4925    NA        NA
988p        0.4935    NA        NA
990p        0.4945    NA        NA
992p        0.4955    NA        NA
994p        0.4965    NA        NA
996p        0.4975    NA        NA
998p        0.4985    NA        NA
1000p       0.4995    NA        NA
1002p       0.5005    NA        NA
1004p       0.5015    NA        NA
1006p       0.5025    NA        NA
1008p       0.5035    NA        NA
1010p       0.5045    NA        NA
1012p       0.5055    NA        NA
1014p       0.5065    NA        NA
1016p       0.5075    NA        NA
1018p       0.5085    NA        NA
1020p       0.5095    NA        NA
1022p       0.5105    NA        NA
1024p       0.5115    NA        NA
1026p       0.5125    NA        NA
1028p       0.5135    NA        NA
1030p       0.5145    NA        NA
1032p       0.5155    NA        NA
1034p       0.5165    NA        NA
1036p       0.5175    NA        NA
1038p       0.5185    NA        NA
1040p       0.5195    NA        NA
1042p       0.5205    NA        NA
1044p       0.5215    NA        NA
1046p       0.5225    NA        NA
1048p       0.5235    NA        NA
1050p       0.5245    NA        NA
1052p       0.5255    NA        NA
1054p       0.5265    NA        NA
1056p       0.5275    NA        NA
1058p       0.5285    NA        NA
1060p       0.5295    NA        NA
1062p       0.5305    NA        NA
1064p       0.5315    NA        NA
1066p       0.5325    NA        NA
1068p       0.5335    NA        NA
1070p       0.5345    NA        NA
1072p       0.5355    NA        NA
1074p       0.5365    NA        NA
1076p       0.5375    NA        NA
1078p       0.5385    NA        NA
1080p       0.5395    NA        NA
1082p       0.5405    NA        NA
1084p       0.5415    NA        NA
1086p       0.5425    NA        NA
1088p       0.5435    NA        NA
1090p       0.5445    NA        NA
1092p       0.5455    NA        NA
1094p       0.5465    NA        NA
1096p       0.5475    NA        NA
1098p       0.5485    NA        NA
1100p       0.5495    NA        NA
1102p       0.5504    NA        NA
1104p       0.5514    NA        NA
1106p       0.5524    NA        NA
1108p       0.5534    NA        NA
1110p       0.5544    NA        NA
1112p       0.5554    NA        NA
1114p       0.5564    NA        NA
1116p       0.5574    NA        NA
1118p       0.5584    NA        NA
1120p       0.5594    NA        NA
1122p       0.5604    NA        NA
1124p       0.5614    NA        NA
1126p       0.5624    NA        NA
1128p       0.5634    NA        NA
1130p       0.5644    NA        NA
1132p       0.5654    NA        NA
1134p       0.5664    NA        NA
1136p       0.5674    NA        NA
1138p       0.5684    NA        NA
1140p       0.5694    NA        NA
1142p       0.5704    NA        NA
1144p       0.5714    NA        NA
1146p       0.5724    NA        NA
1148p       0.5734    NA        NA
1150p       0.5744    NA        NA
1152p       0.5754    NA        NA
1154p       0.5764    NA        NA
1156p       0.5774    NA        NA
1158p       0.5784    NA        NA
1160p       0.5794    NA        NA
1162p       0.5804    NA        NA
1164p       0.5814    NA        NA
1166p       0.5824    NA        NA
1168p       0.5834    NA        NA
1170p       0.5844    NA        NA
1172p       0.5854    NA        NA
1174p       0.5864    NA        NA
1176p       0.5874    NA        NA
1178p       0.5884    NA        NA
1180p       0.5894    NA        NA
1182p       0.5904    NA        NA
1184p       0.5914    NA        NA
1186p       0.5924    NA        NA
1188p       0.5934    NA        NA
1190p       0.5944    NA        NA
1192p       0.5954    NA        NA
1194p       0.5964    NA        NA
1196p       0.5974    NA        NA
1198p       0.5984    NA        NA
1200p       0.5994    NA        NA
1202p       0.6004    NA        NA
1204p       0.6014    NA        NA
1206p       0.6024    NA        NA
1208p       0.6034    NA        NA
1210p       0.6044    NA        NA
1212p       0.6054    NA        NA
1214p       0.6064    NA        NA
1216p       0.6074    NA        NA
1218p       0.6084    NA        NA
1220p       0.6094    NA        NA
1222p       0.6104    NA        NA
1224p       0.6114    NA        NA
1226p       0.6124    NA        NA
1228p       0.6134    NA        NA
1230p       0.6144    NA        NA
1232p       0.6154    NA        NA
1234p       0.6164    NA        NA
1236p       0.6174    NA        NA
1238p       0.6184    NA        NA
1240p       0.6194    NA        NA
1242p       0.6204    NA        NA
1244p       0.6214    NA        NA
1246p       0.6224    NA        NA
1248p       0.6234    NA        NA
1250p       0.6244    NA        NA
1252p       0.6254    NA        NA
1254p       0.6264    NA        NA
1256p       0.6274    NA        NA
1258p       0.6284    NA        NA
1260p       0.6294    NA        NA
1262p       0.6304    NA        NA
1264p       0.6314    NA        NA
1266p       0.6324    NA        NA
1268p       0.6334    NA        NA
1270p       0.6344    NA        NA
1272p       0.6354    NA        NA
1274p       0.6364    NA        NA
1276p       0.6374    NA        NA
1278p       0.6384    NA        NA
1280p       0.6394    NA        NA
1282p       0.6404    NA        NA
1284p       0.6414    NA        NA
1286p       0.6424    NA        NA
1288p       0.6434    NA        NA
1290p       0.6444    NA        NA
1292p       0.6454    NA        NA
1294p       0.6464    NA        NA
1296p       0.6474    NA        NA
1298p       0.6484    NA        NA
1300p       0.6494    NA        NA
1302p       0.6503    NA        NA
1304p       0.6513    NA        NA
1306p       0.6523    NA        NA
1308p       0.6533    NA        NA
1310p       0.6543    NA        NA
1312p       0.6553    NA        NA
1314p       0.6563    NA        NA
1316p       0.6573    NA        NA
1318p       0.6583    NA        NA
1320p       0.6593    NA        NA
1322p       0.6603    NA        NA
1324p       0.6613    NA        NA
1326p       0.6623    NA        NA
1328p       0.6633    NA        NA
1330p       0.6643    NA        NA
1332p       0.6653    NA        NA
1334p       0.6663    NA        NA
1336p       0.6673    NA        NA
1338p       0.6683    NA        NA
1340p       0.6693    NA        NA
1342p       0.6703    NA        NA
1344p       0.6713    NA        NA
1346p       0.6723    NA        NA
1348p       0.6733    NA        NA
1350p       0.6743    NA        NA
1352p       0.6753    NA        NA
1354p       0.6763    NA        NA
1356p       0.6773    NA        NA
1358p       0.6783    NA        NA
1360p       0.6793    NA        NA
1362p       0.6803    NA        NA
1364p       0.6813    NA        NA
1366p       0.6823    NA        NA
1368p       0.6833    NA        NA
1370p       0.6843    NA        NA
1372p       0.6853    NA        NA
1374p       0.6863    NA        NA
1376p       0.6873    NA        NA
1378p       0.6883    NA        NA
1380p       0.6893    NA        NA
1382p       0.6903    NA        NA
1384p       0.6913    NA        NA
1386p       0.6923    NA        NA
1388p       0.6933    NA        NA
1390p       0.6943    NA        NA
1392p       0.6953    NA        NA
1394p       0.6963    NA        NA
1396p       0.6973    NA        NA
1398p       0.6983    NA        NA
1400p       0.6993    NA        NA
1402p       0.7003    NA        NA
1404p       0.7013    NA        NA
1406p       0.7023    NA        NA
1408p       0.7033    NA        NA
1410p       0.7043    NA        NA
1412p       0.7053    NA        NA
1414p       0.7063    NA        NA
1416p       0.7073    NA        NA
1418p       0.7083    NA        NA
1420p       0.7093    NA        NA
1422p       0.7103    NA        NA
1424p       0.7113    NA        NA
1426p       0.7123    NA        NA
1428p       0.7133    NA        NA
1430p       0.7143    NA        NA
1432p       0.7153    NA        NA
1434p       0.7163    NA        NA
1436p       0.7173    NA        NA
1438p       0.7183    NA        NA
1440p       0.7193    NA        NA
1442p       0.7203    NA        NA
1444p       0.7213    NA        NA
1446p       0.7223    NA        NA
1448p       0.7233    NA        NA
1450p       0.7243    NA        NA
1452p       0.7253    NA        NA
1454p       0.7263    NA        NA
1456p       0.7273    NA        NA
1458p       0.7283    NA        NA
1460p       0.7293    NA        NA
1462p       0.7303    NA        NA
1464p       0.7313    NA        NA
1466p       0.7323    NA        NA
1468p       0.7333    NA        NA
1470p       0.7343    NA        NA
1472p       0.7353    NA        NA
1474p       0.7363    NA        NA
1476p       0.7373    NA        NA
1478p       0.7383    NA        NA
1480p       0.7393    NA        NA
1482p       0.7403    NA        NA
1484p       0.7413    NA        NA
1486p       0.7423    NA        NA
1488p       0.7433    NA        NA
1490p       0.7443    NA        NA
1492p       0.7453    NA        NA
1494p       0.7463    NA        NA
1496p       0.7473    NA        NA
1498p       0.7483    NA        NA
1500p       0.7493    NA        NA
1502p       0.7502    NA        NA
1504p       0.7512    NA        NA
1506p       0.7522    NA        NA
1508p       0.7532    NA        NA
1510p       0.7542    NA        NA
1512p       0.7552    NA        NA
1514p       0.7562    NA        NA
1516p       0.7572    NA        NA
1518p       0.7582    NA        NA
1520p       0.7592    NA        NA
1522p       0.7602    NA        NA
1524p       0.7612    NA        NA
1526p       0.7622    NA        NA
1528p       0.7632    NA        NA
1530p       0.7642    NA        NA
1532p       0.7652    NA        NA
1534p       0.7662    NA        NA
1536p       0.7672    NA        NA
1538p       0.7682    NA        NA
1540p       0.7692    NA        NA
1542p       0.7702    NA        NA
1544p       0.7712    NA        NA
1546p       0.7722    NA        NA
1548p       0.7732    NA        NA
1550p       0.7742    NA        NA
1552p       0.7752    NA        NA
1554p       0.7762    NA        NA
1556p       0.7772    NA        NA
1558p       0.7782    NA        NA
1560p       0.7792    NA        NA
1562p       0.7802    NA        NA
1564p       0.7812    NA        NA
1566p       0.7822    NA        NA
1568p       0.7832    NA        NA
1570p       0.7842    NA        NA
1572p       0.7852    NA        NA
1574p       0.7862    NA        NA
1576p       0.7872    NA        NA
1578p       0.7882    NA        NA
1580p       0.7892    NA        NA
1582p       0.7902    NA        NA
1584p       0.7912    NA        NA
1586p       0.7922    NA        NA
1588p       0.7932    NA        NA
1590p       0.7942    NA        NA
1592p       0.7952    NA        NA
1594p       0.7962    NA        NA
1596p       0.7972    NA        NA
1598p       0.7982    NA        NA
1600p       0.7992    NA        NA
1602p       0.8002    NA        NA
1604p       0.8012    NA        NA
1606p       0.8022    NA        NA
1608p       0.8032    NA        NA
1610p       0.8042    NA        NA
1612p       0.8052    NA        NA
1614p       0.8062    NA        NA
1616p       0.8072    NA        NA
1618p       0.8082    NA        NA
1620p       0.8092    NA        NA
1622p       0.8102    NA        NA
1624p       0.8112    NA        NA
1626p       0.8122    NA        NA
1628p       0.8132    NA        NA
1630p       0.8142    NA        NA
1632p       0.8152    NA        NA
1634p       0.8162    NA        NA
1636p       0.8172    NA        NA
1638p       0.8182    NA        NA
1640p       0.8192    NA        NA
1642p       0.8202    NA        NA
1644p       0.8212    NA        NA
1646p       0.8222    NA        NA
1648p       0.8232    NA        NA
1650p       0.8242    NA        NA
1652p       0.8252    NA        NA
1654p       0.8262    NA        NA
1656p       0.8272    NA        NA
1658p       0.8282    NA        NA
1660p       0.8292    NA        NA
1662p       0.8302    NA        NA
1664p       0.8312    NA        NA
1666p       0.8322    NA        NA
1668p       0.8332    NA        NA
1670p       0.8342    NA        NA
1672p       0.8352    NA        NA
1674p       0.8362    NA        NA
1676p       0.8372    NA        NA
1678p       0.8382    NA        NA
1680p       0.8392    NA        NA
1682p       0.8402    NA        NA
1684p       0.8412    NA        NA
1686p       0.8422    NA        NA
1688p       0.8432    NA        NA
1690p       0.8442    NA        NA
1692p       0.8452    NA        NA
1694p       0.8462    NA        NA
1696p       0.8472    NA        NA
1698p       0.8482    NA        NA
1700p       0.8492    NA        NA
1702p       0.8501    NA        NA
1704p       0.8511    NA        NA
1706p       0.8521    NA        NA
1708p       0.8531    NA        NA
1710p       0.8541    NA        NA
1712p       0.8551    NA        NA
1714p       0.8561    NA        NA
1716p       0.8571    NA        NA
1718p       0.8581    NA        NA
1720p       0.8591    NA        NA
1722p       0.8601    NA        NA
1724p       0.8611    NA        NA
1726p       0.8621    NA        NA
1728p       0.8631    NA        NA
1730p       0.8641    NA        NA
1732p       0.8651    NA        NA
1734p       0.8661    NA        NA
1736p       0.8671    NA        NA
1738p       0.8681    NA        NA
1740p       0.8691    NA        NA
1742p       0.8701    NA        NA
1744p       0.8711    NA        NA
1746p       0.8721    NA        NA
1748p       0.8731    NA        NA
1750p       0.8741    NA        NA
1752p       0.8751    NA        NA
1754p       0.8761    NA        NA
1756p       0.8771    NA        NA
1758p       0.8781    NA        NA
1760p       0.8791    NA        NA
1762p       0.8801    NA        NA
1764p       0.8811    NA        NA
1766p       0.8821    NA        NA
1768p       0.8831    NA        NA
1770p       0.8841    NA        NA
1772p       0.8851    NA        NA
1774p       0.8861    NA        NA
1776p       0.8871    NA        NA
1778p       0.8881    NA        NA
1780p       0.8891    NA        NA
1782p       0.8901    NA        NA
1784p       0.8911    NA        NA
1786p       0.8921    NA        NA
1788p       0.8931    NA        NA
1790p       0.8941    NA        NA
1792p       0.8951    NA        NA
1794p       0.8961    NA        NA
1796p       0.8971    NA        NA
1798p       0.8981    NA        NA
1800p       0.8991    NA        NA
1802p       0.9001    NA        NA
1804p       0.9011    NA        NA
1806p       0.9021    NA        NA
1808p       0.9031    NA        NA
1810p       0.9041    NA        NA
1812p       0.9051    NA        NA
1814p       0.9061    NA        NA
1816p       0.9071    NA        NA
1818p       0.9081    NA        NA
1820p       0.9091    NA        NA
1822p       0.9101    NA        NA
1824p       0.9111    NA        NA
1826p       0.9121    NA        NA
1828p       0.9131    NA        NA
1830p       0.9141    NA        NA
1832p       0.9151    NA        NA
1834p       0.9161    NA        NA
1836p       0.9171    NA        NA
1838p       0.9181    NA        NA
1840p       0.9191    NA        NA
1842p       0.9201    NA        NA
1844p       0.9211    NA        NA
1846p       0.9221    NA        NA
1848p       0.9231    NA        NA
1850p       0.9241    NA        NA
1852p       0.9251    NA        NA
1854p       0.9261    NA        NA
1856p       0.9271    NA        NA
1858p       0.9281    NA        NA
1860p       0.9291    NA        NA
1862p       0.9301    NA        NA
1864p       0.9311    NA        NA
1866p       0.9321    NA        NA
1868p       0.9331    NA        NA
1870p       0.9341    NA        NA
1872p       0.9351    NA        NA
1874p       0.9361    NA        NA
1876p       0.9371    NA        NA
1878p       0.9381    NA        NA
1880p       0.9391    NA        NA
1882p       0.9401    NA        NA
1884p       0.9411    NA        NA
1886p       0.9421    NA        NA
1888p       0.9431    NA        NA
1890p       0.9441    NA        NA
1892p       0.9451    NA        NA
1894p       0.9461    NA        NA
1896p       0.9471    NA        NA
1898p       0.9481    NA        NA
1900p       0.9491    NA        NA
1902p       0.9500    NA        NA
1904p       0.9510    NA        NA
1906p       0.9520    NA        NA
1908p       0.9530    NA        NA
1910p       0.9540    NA        NA
1912p       0.9550    NA        NA
1914p       0.9560    NA        NA
1916p       0.9570    NA        NA
1918p       0.9580    NA        NA
1920p       0.9590    NA        NA
1922p       0.9600    NA        NA
1924p       0.9610    NA        NA
1926p       0.9620    NA        NA
1928p       0.9630    NA        NA
1930p       0.9640    NA        NA
1932p       0.9650    NA        NA
1934p       0.9660    NA        NA
1936p       0.9670    NA        NA
1938p       0.9680    NA        NA
1940p       0.9690    NA        NA
1942p       0.9700    NA        NA
1944p       0.9710    NA        NA
1946p       0.9720    NA        NA
1948p       0.9730    NA        NA
1950p       0.9740    NA        NA
1952p       0.9750    NA        NA
1954p       0.9760    NA        NA
1956p       0.9770    NA        NA
1958p       0.9780    NA        NA
1960p       0.9790    NA        NA
1962p       0.9800    NA        NA
1964p       0.9810    NA        NA
1966p       0.9820    NA        NA
1968p       0.9830    NA        NA
1970p       0.9840    NA        NA
1972p       0.9850    NA        NA
1974p       0.9860    NA        NA
1976p       0.9870    NA        NA
1978p       0.9880    NA        NA
1980p       0.9890    NA        NA
1982p       0.9900    NA        NA
1984p       0.9910    NA        NA
1986p       0.9920    NA        NA
1988p       0.9930    NA        NA
1990p       0.9940    NA        NA
1992p       0.9950    NA        NA
1994p       0.9960    NA        NA
1996p       0.9970    NA        NA
1998p       0.9980    NA        NA
2000p       0.9990    NA        NA    | refused
[End]
