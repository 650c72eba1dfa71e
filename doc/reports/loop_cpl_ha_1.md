# Bupal sizing loop: cpl_ha_1

Use case: size cpl_ha_1 by the sizing loop of the Bupal architecture, section 5: each batch drawn, judged by one kit DRC run, extracted and simulated in context at both locked corners; chosen: the least delay x energy among the feasible Pareto points within 48 sites.

Accept: a feasible point within the area cap. This run: 49 of 64 distinct candidates feasible, the start vector feasible, #51 chosen. This run was made once: that the same seed gives the same point and byte-equal tables with 1 and with 3 workers is shown by tests/test_loop.py on its analytic stand-in evaluator StandIn (test_same_seed_same_point_and_tables, test_one_and_three_workers_byte_equal) and on a 3-candidate cpl_d2s_1 run with this evaluator (test_real_d2s_one_and_three_workers); that this report's chosen vector gives these figures again is tests/test_committed_vectors.py.

Run: `python -m bupal loop cpl_ha_1 --seed 1 --budget 64 --workers 6 --write`, commit 93ede5e, 6 workers (one ngspice thread each).

Context: the bench's other cells drawn and extracted from the same commit: cpl_s2d_1 (loop seed 1 budget 48 commit be8c855).

| what | value |
|---|---|
| seed | 1 |
| budget | 64 candidates, batches of 8, the first 2 a Latin hypercube |
| candidates | 64: 64 distinct, 8 refused by the generator, 0 failing DRC, 56 simulated, 49 feasible |
| wall time | 7.2 min on 6 workers |
| evaluations per core-minute | 1.29 (simulated candidates / wall minutes / workers) |
| area cap | 48 sites: the start vector's 38 sites x 1.25, rounded up |

## Tables

```text
sizing loop cpl_ha_1: seed 1, budget 64 candidates, batch 8, 2 Latin hypercube batches
varied (lengths um): sum_w 0.350..0.730, carry_w 0.350..0.730, sum_inv_wn 0.300..0.935, sum_inv_wp 0.300..1.240, carry_inv_wn 0.300..0.935, carry_inv_wp 0.300..1.240, restorer false..true, sum_rest_w 0.300..0.740, carry_rest_w 0.300..0.905, rest_l 0.130..0.300
fixed at the start vector: sum_inv_nf 1, carry_inv_nf 1
gated: sum_rest_w, carry_rest_w, rest_l at the start vector while restorer is false
area cap: 48 sites
figures: the worse of the two corners; delay 0.1 ps, energy 0.01 fJ, static current 1 pA, pass-node high level 1 mV

candidates
 #  batch  sum_w  carry_w  sum_inv_wn  sum_inv_wp  carry_inv_wn  carry_inv_wp  restorer  sum_rest_w  carry_rest_w  rest_l  sites  outcome     delay_ps  energy_fj  static_pa  level_mv  note
 0      0  0.580    0.580       0.580       0.825         0.580         0.825      true       0.470         0.470   0.130     38  feasible       498.9     129.48       1522      1080  start vector
 1      0  0.410    0.600       0.400       0.595         0.340         1.190      true       0.540         0.525   0.195     38  feasible       615.2     128.25       1431      1080
 2      0  0.720    0.375       0.350       0.675         0.370         1.040      true       0.430         0.555   0.295     39  feasible       707.4     134.80       1364      1080
 3      0  0.355    0.500       0.680       0.910         0.400         0.330     false       0.470         0.470   0.130     37  infeasible         -          -      12242       911  did not switch: xdut.CO_N at 0.140 V 2 ns after the edge at 4 ns, logic wants VSS (typ_1p20V_25C)
 4      0  0.455    0.400       0.565       0.810         0.865         0.515      true       0.515         0.420   0.240      -  infeasible         -          -          -         -  does not fit the row: entry carry_inv_wn = 0.865 um is above the limit 0.835 um (NW.d, Cnt.e)
 5      0  0.490    0.560       0.500       0.985         0.640         0.565     false       0.470         0.470   0.130     37  infeasible         -          -      15498       912  did not switch: xdut.S_N at 0.153 V 2 ns after the edge at 2 ns, logic wants VSS (typ_1p20V_25C)
 6      0  0.390    0.405       0.525       0.700         0.685         0.725     false       0.470         0.470   0.130     37  infeasible         -          -      14458       911  did not switch: xdut.S at 0.144 V 2 ns after the edge at 4 ns, logic wants VSS (typ_1p20V_25C)
 7      0  0.670    0.510       0.635       0.760         0.630         0.775      true       0.355         0.795   0.245      -  infeasible         -          -          -         -  does not fit the row: entry carry_rest_w = 0.795 um is above the limit 0.775 um (inv_wp, Gat.d)
 8      1  0.640    0.455       0.835       1.030         0.515         0.845     false       0.470         0.470   0.130     37  infeasible         -          -      19057       912  did not switch: xdut.CO_N at 0.192 V 2 ns after the edge at 4 ns, logic wants VSS (typ_1p20V_25C)
 9      1  0.590    0.675       0.760       0.435         0.920         0.445      true       0.390         0.650   0.165      -  infeasible         -          -          -         -  does not fit the row: entry carry_rest_w = 0.65 um is above the limit 0.445 um (inv_wp, Gat.d)
10      1  0.615    0.440       0.920       0.490         0.740         0.865     false       0.470         0.470   0.130     37  infeasible         -          -      13609       912  did not switch: xdut.S_N at 0.159 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
11      1  0.580    0.550       0.465       0.350         0.575         0.415      true       0.595         0.890   0.260      -  infeasible         -          -          -         -  does not fit the row: entry sum_rest_w = 0.595 um is above the limit 0.35 um (inv_wp, Gat.d)
12      1  0.440    0.725       0.665       1.060         0.440         0.980      true       0.670         0.735   0.135     38  feasible       529.4     141.93       1859      1080
13      1  0.505    0.615       0.325       0.395         0.480         1.125     false       0.470         0.470   0.130     37  infeasible         -          -      14795       913  did not switch: xdut.S_N at 0.189 V 2 ns after the edge at 2 ns, logic wants VSS (typ_1p20V_25C)
14      1  0.540    0.680       0.885       1.150         0.795         0.655     false       0.470         0.470   0.130     37  infeasible         -          -      18339       912  did not switch: xdut.S_N at 0.383 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
15      1  0.680    0.650       0.785       1.220         0.840         1.090      true       0.315         0.860   0.270     39  feasible       540.2     145.78       1935      1080
16      2  0.510    0.625       0.640       0.800         0.685         0.735      true       0.530         0.480   0.165     38  feasible       526.9     132.54       1500      1080
17      2  0.405    0.670       0.520       0.500         0.420         1.085      true       0.375         0.595   0.205     38  feasible       605.2     123.73       1374      1080
18      2  0.580    0.440       0.380       0.715         0.315         1.225      true       0.490         0.555   0.285     39  feasible       722.2     135.76       1434      1080
19      2  0.590    0.570       0.505       1.140         0.550         0.590      true       0.500         0.680   0.140      -  infeasible         -          -          -         -  does not fit the row: entry carry_rest_w = 0.68 um is above the limit 0.59 um (inv_wp, Gat.d)
20      2  0.405    0.625       0.485       0.655         0.485         1.240      true       0.685         0.325   0.200      -  infeasible         -          -          -         -  does not fit the row: entry sum_rest_w = 0.685 um is above the limit 0.655 um (inv_wp, Gat.d)
21      2  0.630    0.430       0.320       0.660         0.495         1.095      true       0.455         0.475   0.265     39  feasible       621.2     129.28       1374      1080
22      2  0.665    0.550       0.575       0.905         0.600         0.860      true       0.465         0.405   0.155     38  feasible       518.1     132.00       1546      1080
23      2  0.440    0.705       0.355       0.445         0.365         1.210      true       0.415         0.300   0.215     38  feasible       643.3     126.99       1294      1080
24      3  0.575    0.585       0.490       0.770         0.645         1.055      true       0.530         0.440   0.140     38  feasible       498.1     129.55       1589      1080
25      3  0.500    0.570       0.655       0.970         0.705         0.900      true       0.530         0.575   0.180     38  feasible       507.8     134.76       1638      1080
26      3  0.355    0.645       0.420       0.555         0.400         1.120      true       0.425         0.620   0.195     38  feasible       585.1     123.23       1393      1080
27      3  0.460    0.725       0.310       0.350         0.405         1.090      true       0.435         0.320   0.190      -  infeasible         -          -          -         -  does not fit the row: entry sum_rest_w = 0.435 um is above the limit 0.35 um (inv_wp, Gat.d)
28      3  0.575    0.550       0.565       0.690         0.710         0.820      true       0.440         0.515   0.160     38  feasible       513.0     127.26       1458      1080
29      3  0.395    0.640       0.575       0.775         0.690         0.910      true       0.550         0.535   0.175     38  feasible       533.2     130.90       1531      1080
30      3  0.385    0.710       0.495       0.585         0.425         1.060      true       0.325         0.705   0.195     38  feasible       562.8     123.21       1431      1080
31      3  0.440    0.685       0.455       0.380         0.350         1.215      true       0.390         0.315   0.235      -  infeasible         -          -          -         -  does not fit the row: entry sum_rest_w = 0.39 um is above the limit 0.38 um (inv_wp, Gat.d)
32      4  0.565    0.535       0.445       0.720         0.705         1.230      true       0.525         0.440   0.175     38  feasible       519.4     129.00       1589      1080
33      4  0.570    0.560       0.505       0.810         0.510         0.755      true       0.515         0.605   0.135     38  feasible       530.3     129.34       1517      1080
34      4  0.565    0.575       0.490       0.695         0.700         0.790      true       0.510         0.445   0.185     38  feasible       512.7     128.87       1420      1080
35      4  0.365    0.645       0.575       0.520         0.335         1.110      true       0.310         0.785   0.220     38  feasible       617.5     123.72       1393      1080
36      4  0.385    0.665       0.375       0.470         0.375         1.160      true       0.460         0.545   0.160     38  feasible       620.3     122.65       1390      1080
37      4  0.395    0.670       0.440       0.620         0.410         1.220      true       0.405         0.730   0.210     38  feasible       577.5     125.65       1508      1080
38      4  0.440    0.715       0.310       0.510         0.385         1.055      true       0.395         0.310   0.210     38  feasible       617.5     124.24       1262      1080
39      4  0.600    0.610       0.405       0.820         0.605         1.225      true       0.565         0.465   0.155     38  feasible       518.8     131.26       1683      1080
40      5  0.580    0.575       0.570       0.780         0.620         1.095      true       0.490         0.435   0.145     38  feasible       507.7     129.89       1595      1080
41      5  0.625    0.610       0.640       0.885         0.510         0.905      true       0.525         0.455   0.140     38  feasible       525.1     134.24       1614      1080
42      5  0.575    0.525       0.595       0.675         0.645         0.845      true       0.440         0.640   0.150     38  feasible       523.5     127.51       1499      1080
43      5  0.575    0.560       0.460       0.735         0.780         0.830      true       0.520         0.410   0.185     38  feasible       504.4     129.15       1453      1080
44      5  0.355    0.710       0.495       0.555         0.405         1.000      true       0.305         0.665   0.180     38  feasible       572.3     121.17       1370      1080
45      5  0.355    0.655       0.480       0.540         0.440         1.175      true       0.410         0.655   0.180     38  feasible       597.0     123.22       1448      1080
46      5  0.415    0.680       0.545       0.405         0.465         1.135      true       0.370         0.615   0.205     38  feasible       686.6     123.66       1377      1080
47      5  0.400    0.645       0.415       0.485         0.430         1.090      true       0.470         0.570   0.165     38  feasible       615.0     123.12       1393      1080
48      6  0.580    0.575       0.450       0.795         0.680         1.045      true       0.580         0.495   0.140     38  feasible       492.1     130.59       1636      1080
49      6  0.565    0.570       0.615       0.845         0.590         0.835      true       0.465         0.510   0.145     38  feasible       502.9     129.96       1535      1080
50      6  0.555    0.545       0.490       0.720         0.760         0.870      true       0.445         0.430   0.200     38  feasible       505.7     127.42       1423      1080
51      6  0.555    0.560       0.470       0.650         0.685         0.785      true       0.420         0.485   0.160     38  feasible       511.4     124.45       1380      1080
52      6  0.545    0.585       0.480       0.755         0.665         0.720      true       0.485         0.460   0.180     38  feasible       529.0     128.22       1402      1080
53      6  0.415    0.725       0.450       0.540         0.400         1.125      true       0.315         0.840   0.190     38  feasible       581.6     122.84       1486      1080
54      6  0.385    0.675       0.450       0.590         0.450         1.060      true       0.305         0.700   0.185     38  feasible       552.7     120.55       1412      1080
55      6  0.460    0.700       0.360       0.510         0.395         1.055      true       0.375         0.305   0.195     38  feasible       605.9     123.75       1269      1080
56      7  0.585    0.600       0.470       0.585         0.755         0.780      true       0.430         0.505   0.170     38  feasible       537.6     125.03       1400      1080
57      7  0.605    0.590       0.440       0.860         0.690         1.055      true       0.580         0.510   0.135     38  feasible       487.9     131.66       1695      1080
58      7  0.545    0.505       0.515       0.740         0.775         0.835      true       0.435         0.435   0.210     38  feasible       512.5     127.50       1398      1080
59      7  0.550    0.585       0.425       0.790         0.615         1.100      true       0.520         0.480   0.150     38  feasible       505.9     128.37       1590      1080
60      7  0.600    0.570       0.585       0.755         0.545         0.780      true       0.490         0.445   0.135     38  feasible       506.8     129.56       1467      1080
61      7  0.600    0.575       0.410       0.740         0.765         0.845      true       0.505         0.435   0.190     38  feasible       504.5     128.85       1466      1080
62      7  0.405    0.660       0.420       0.575         0.460         1.115      true       0.300         0.695   0.190     38  feasible       558.4     120.21       1417      1080
63      7  0.375    0.700       0.480       0.545         0.415         1.050      true       0.365         0.630   0.185     38  feasible       583.0     122.98       1394      1080

pareto set (delay, energy, static current, area; feasible candidates only)
 #  sum_w  carry_w  sum_inv_wn  sum_inv_wp  carry_inv_wn  carry_inv_wp  restorer  sum_rest_w  carry_rest_w  rest_l  sites  delay_ps  energy_fj  static_pa  level_mv  delay_x_energy_ps_fj  note
 0  0.580    0.580       0.580       0.825         0.580         0.825      true       0.470         0.470   0.130     38     498.9     129.48       1522      1080             64597.572
24  0.575    0.585       0.490       0.770         0.645         1.055      true       0.530         0.440   0.140     38     498.1     129.55       1589      1080             64528.855
38  0.440    0.715       0.310       0.510         0.385         1.055      true       0.395         0.310   0.210     38     617.5     124.24       1262      1080             76718.200
43  0.575    0.560       0.460       0.735         0.780         0.830      true       0.520         0.410   0.185     38     504.4     129.15       1453      1080             65143.260
44  0.355    0.710       0.495       0.555         0.405         1.000      true       0.305         0.665   0.180     38     572.3     121.17       1370      1080             69345.591
48  0.580    0.575       0.450       0.795         0.680         1.045      true       0.580         0.495   0.140     38     492.1     130.59       1636      1080             64263.339
50  0.555    0.545       0.490       0.720         0.760         0.870      true       0.445         0.430   0.200     38     505.7     127.42       1423      1080             64436.294
51  0.555    0.560       0.470       0.650         0.685         0.785      true       0.420         0.485   0.160     38     511.4     124.45       1380      1080             63643.730  chosen
54  0.385    0.675       0.450       0.590         0.450         1.060      true       0.305         0.700   0.185     38     552.7     120.55       1412      1080             66627.985
55  0.460    0.700       0.360       0.510         0.395         1.055      true       0.375         0.305   0.195     38     605.9     123.75       1269      1080             74980.125
57  0.605    0.590       0.440       0.860         0.690         1.055      true       0.580         0.510   0.135     38     487.9     131.66       1695      1080             64236.914
61  0.600    0.575       0.410       0.740         0.765         0.845      true       0.505         0.435   0.190     38     504.5     128.85       1466      1080             65004.825
62  0.405    0.660       0.420       0.575         0.460         1.115      true       0.300         0.695   0.190     38     558.4     120.21       1417      1080             67125.264

chosen: #51, least delay x energy among the Pareto points within 48 sites
```

## Chosen point beside the start vector

| entry | start (#0) | chosen (#51) |
|---|---|---|
| sum_w | 0.580 | 0.555 |
| carry_w | 0.580 | 0.560 |
| sum_inv_wn | 0.580 | 0.470 |
| sum_inv_wp | 0.825 | 0.650 |
| sum_inv_nf | 1 | 1 |
| carry_inv_wn | 0.580 | 0.685 |
| carry_inv_wp | 0.825 | 0.785 |
| carry_inv_nf | 1 | 1 |
| restorer | true | true |
| sum_rest_w | 0.470 | 0.420 |
| carry_rest_w | 0.470 | 0.485 |
| rest_l | 0.130 | 0.160 |
| sites | 38 | 38 |
| delay_ps | 498.9 | 511.4 |
| energy_fj | 129.48 | 124.45 |
| static_pa | 1522 | 1380 |
| level_mv | 1080 | 1080 |
