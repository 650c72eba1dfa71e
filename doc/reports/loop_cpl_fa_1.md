# Bupal sizing loop: cpl_fa_1

Use case: size cpl_fa_1 by the sizing loop of the Bupal architecture, section 5: each batch drawn, judged by one kit DRC run, extracted and simulated in context at both locked corners; chosen: the least delay x energy among the feasible Pareto points within 74 sites.

Accept: same seed, same chosen point and byte-equal tables with 1 and with 3 workers (tests/test_loop.py).

Run: `python -m bupal loop cpl_fa_1 --seed 1 --budget 96 --workers 8 --write`, commit 4a2f189-dirty, 8 workers (one ngspice thread each).

| what | value |
|---|---|
| seed | 1 |
| budget | 96 candidates, batches of 8, the first 2 a Latin hypercube |
| candidates | 96: 96 distinct, 22 refused by the generator, 0 failing DRC, 74 simulated, 65 feasible |
| wall time | 11.2 min on 8 workers |
| evaluations per core-minute | 0.83 (simulated candidates / wall minutes / workers) |
| area cap | 74 sites: the start vector's 59 sites x 1.25, rounded up |

## Tables

```text
sizing loop cpl_fa_1: seed 1, budget 96 candidates, batch 8, 2 Latin hypercube batches
varied (lengths um): prop_w 0.350..0.730, sum_w 0.350..0.730, carry_w 0.350..0.730, carry_nf 1..2, buf_wn 0.300..0.935, buf_wp 0.300..1.240, buf_nf 1..2, carry_inv_wn 0.300..0.935, carry_inv_wp 0.300..1.240, restorer false..true, prop_rest_w 0.300..0.740, sum_rest_w 0.300..0.890, carry_rest_w 0.300..0.740
fixed at the start vector: sum_inv_wn 0.740, sum_inv_wp 1.120, sum_inv_nf 1, carry_inv_nf 1, rest_l 0.130
gated: prop_rest_w, sum_rest_w, carry_rest_w at the start vector while restorer is false
area cap: 74 sites
figures: the worse of the two corners; delay 0.1 ps, energy 0.01 fJ, static current 1 pA, pass-node high level 1 mV

candidates
 #  batch  prop_w  sum_w  carry_w  carry_nf  buf_wn  buf_wp  buf_nf  carry_inv_wn  carry_inv_wp  restorer  prop_rest_w  sum_rest_w  carry_rest_w  sites  outcome     delay_ps  energy_fj  static_pa  level_mv  note
 0      0   0.500  0.350    0.500         2   0.740   1.120       1         0.740         1.120      true        0.600       0.600         0.600     59  feasible      2346.3     153.72       2891      1080  start vector
 1      0   0.585  0.445    0.715         2   0.550   0.690       2         0.390         1.210      true        0.320       0.610         0.690      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.69 um is above the limit 0.525 um (inv_wp, Gat.d)
 2      0   0.400  0.545    0.675         2   0.915   1.200       1         0.520         0.610      true        0.350       0.470         0.370      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.915 um is above the limit 0.835 um (NW.d, Cnt.e)
 3      0   0.565  0.510    0.580         1   0.560   0.480       1         0.305         0.755     false        0.600       0.600         0.600     54  infeasible         -          -      23458       912  did not switch: xf2.CO_N at 0.161 V 2 ns after the edge at 2 ns, logic wants VSS (typ_1p20V_25C)
 4      0   0.365  0.715    0.535         1   0.380   0.870       2         0.640         0.310      true        0.535       0.320         0.335      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.335 um is above the limit 0.31 um (inv_wp, Gat.d)
 5      0   0.510  0.565    0.630         1   0.460   0.645       2         0.450         0.960     false        0.600       0.600         0.600     57  infeasible         -          -      33684       912  did not switch: xf2.CO at 0.134 V 2 ns after the edge at 8 ns, logic wants VSS (typ_1p20V_25C)
 6      0   0.415  0.670    0.375         2   0.865   0.395       2         0.620         0.905     false        0.600       0.600         0.600      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.865 um is above the limit 0.85 um (NW.d, Cnt.e)
 7      0   0.450  0.375    0.565         1   0.335   1.000       1         0.860         1.130     false        0.600       0.600         0.600     54  infeasible         -          -      33611       911  did not switch: xf2.S_N at 0.273 V 2 ns after the edge at 8 ns, logic wants VSS (typ_1p20V_25C)
 8      1   0.720  0.470    0.455         2   0.810   1.060       2         0.505         0.480     false        0.600       0.600         0.600     61  infeasible         -          -      37618       912  did not switch: xf1.CO_N at 0.285 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
 9      1   0.615  0.650    0.380         1   0.410   0.590       1         0.800         1.090      true        0.690       0.375         0.520      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.69 um is above the limit 0.59 um (inv_wp, Gat.d)
10      1   0.645  0.700    0.415         2   0.660   0.520       1         0.735         1.000     false        0.600       0.600         0.600     59  infeasible         -          -      26701       912  did not switch: xf1.CO_N at 0.274 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
11      1   0.485  0.405    0.450         2   0.710   0.780       1         0.350         0.720      true        0.505       0.805         0.575     59  feasible      3781.4     150.62       2523      1080
12      1   0.670  0.595    0.490         1   0.620   0.985       2         0.595         0.860      true        0.600       0.500         0.735      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.6 um is above the limit 0.57 um (inv_wp, Gat.d)
13      1   0.545  0.390    0.520         1   0.475   1.165       1         0.900         0.375     false        0.600       0.600         0.600     54  infeasible         -          -      26977       911  did not switch: xf1.S at 0.154 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
14      1   0.685  0.615    0.680         2   0.755   0.360       2         0.715         0.510     false        0.600       0.600         0.600     61  infeasible         -          -      22582       913  did not switch: xf2.CO_N at 0.140 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
15      1   0.470  0.485    0.620         2   0.765   0.855       1         0.830         0.625      true        0.470       0.830         0.660      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.66 um is above the limit 0.62 um (inv_wp, Gat.d)
16      2   0.430  0.395    0.535         2   0.845   1.030       1         0.830         1.140      true        0.595       0.710         0.685     59  feasible      2261.0     158.41       3002      1080
17      2   0.445  0.455    0.410         2   0.470   0.885       1         0.485         0.435      true        0.525       0.725         0.675      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.675 um is above the limit 0.435 um (inv_wp, Gat.d)
18      2   0.640  0.405    0.500         2   0.755   1.095       1         0.915         1.075      true        0.535       0.640         0.730     59  feasible      2180.2     159.02       3025      1080
19      2   0.465  0.400    0.475         2   0.750   0.445       1         0.415         1.035     false        0.600       0.600         0.600     59  infeasible         -          -      26533       911  did not switch: xf3.S at 0.189 V 2 ns after the edge at 2 ns, logic wants VSS (typ_1p20V_25C)
20      2   0.480  0.355    0.575         2   0.665   1.175       1         0.635         1.150      true        0.595       0.650         0.615     59  feasible      2498.2     155.35       2962      1080
21      2   0.500  0.380    0.445         2   0.805   0.850       2         0.305         0.570      true        0.515       0.795         0.450     61  feasible      4131.7     151.68       2913      1080
22      2   0.360  0.390    0.415         2   0.705   1.015       1         0.835         1.125      true        0.615       0.665         0.685     59  feasible      2347.1     155.90       2834      1080
23      2   0.530  0.360    0.460         2   0.710   0.885       1         0.315         1.010     false        0.600       0.600         0.600     59  infeasible         -          -      31216       911  did not switch: xf2.CO_N at 0.170 V 2 ns after the edge at 2 ns, logic wants VSS (typ_1p20V_25C)
24      3   0.635  0.410    0.445         2   0.820   1.155       1         0.870         1.030      true        0.525       0.555         0.740     59  feasible      2257.7     156.32       2957      1080
25      3   0.500  0.405    0.600         2   0.845   1.175       1         0.725         1.085      true        0.620       0.690         0.700      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.7 um is above the limit 0.64 um (inv_wp, Gat.d)
26      3   0.435  0.390    0.515         2   0.770   1.195       1         0.675         1.180      true        0.635       0.625         0.615     59  feasible      2481.1     154.51       2967      1080
27      3   0.390  0.385    0.385         2   0.615   1.210       1         0.915         1.060      true        0.695       0.485         0.700      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.915 um is above the limit 0.82 um (NW.d, Cnt.e)
28      3   0.445  0.395    0.455         2   0.740   0.820       1         0.380         0.665      true        0.490       0.860         0.580      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.86 um is above the limit 0.845 um (inv_wp, Gat.d)
29      3   0.630  0.420    0.460         2   0.715   1.090       1         0.855         1.010      true        0.540       0.640         0.705     59  feasible      2281.7     157.24       2938      1080
30      3   0.420  0.435    0.555         2   0.910   0.940       1         0.815         0.890      true        0.615       0.565         0.620      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.91 um is above the limit 0.855 um (NW.d, Cnt.e)
31      3   0.475  0.355    0.475         2   0.640   1.055       1         0.745         1.235      true        0.635       0.610         0.630     59  feasible      2412.3     154.54       2893      1080
32      4   0.630  0.355    0.470         2   0.815   1.190       1         0.910         1.075      true        0.525       0.610         0.675      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.91 um is above the limit 0.905 um (NW.d, Cnt.e)
33      4   0.630  0.365    0.415         2   0.885   1.115       1         0.850         1.095      true        0.525       0.545         0.725     59  feasible      2263.0     155.19       2928      1080
34      4   0.585  0.480    0.415         2   0.630   0.935       1         0.810         0.875      true        0.605       0.620         0.715     59  feasible      2472.1     155.17       2789      1080
35      4   0.555  0.390    0.520         2   0.680   1.085       1         0.685         1.195      true        0.505       0.580         0.600     59  feasible      2460.0     153.75       2882      1080
36      4   0.385  0.440    0.410         2   0.690   1.080       1         0.860         1.125      true        0.570       0.705         0.700      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.86 um is above the limit 0.845 um (NW.d, Cnt.e)
37      4   0.420  0.450    0.435         2   0.695   0.845       1         0.335         0.770      true        0.585       0.800         0.610      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.8 um is above the limit 0.79 um (inv_wp, Gat.d)
38      4   0.655  0.435    0.620         2   0.785   1.030       1         0.890         1.160      true        0.500       0.675         0.710      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.71 um is above the limit 0.62 um (inv_wp, Gat.d)
39      4   0.640  0.405    0.465         2   0.890   1.140       1         0.850         1.090      true        0.550       0.550         0.740     59  feasible      2238.6     156.42       3010      1080
40      5   0.645  0.395    0.550         2   0.730   1.135       1         0.860         1.065      true        0.585       0.685         0.705      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.705 um is above the limit 0.69 um (inv_wp, Gat.d)
41      5   0.665  0.365    0.500         2   0.905   1.120       1         0.845         1.025      true        0.545       0.490         0.730     59  feasible      2237.3     155.32       2971      1080
42      5   0.645  0.365    0.495         2   0.900   1.075       1         0.875         1.210      true        0.510       0.560         0.700     59  feasible      2158.9     156.77       3021      1080
43      5   0.635  0.380    0.445         2   0.800   1.125       1         0.875         0.960      true        0.485       0.550         0.730     59  feasible      2275.4     155.60       2881      1080
44      5   0.535  0.355    0.525         2   0.675   1.090       1         0.690         1.145      true        0.620       0.540         0.630     59  feasible      2404.0     153.31       2894      1080
45      5   0.380  0.355    0.410         2   0.710   1.050       1         0.875         1.140      true        0.580       0.600         0.695      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.875 um is above the limit 0.845 um (NW.d, Cnt.e)
46      5   0.570  0.400    0.535         2   0.640   1.175       1         0.690         1.070      true        0.490       0.580         0.565     59  feasible      2384.3     153.28       2861      1080
47      5   0.600  0.485    0.420         2   0.690   0.915       1         0.850         0.855      true        0.590       0.570         0.660     59  feasible      2428.5     153.79       2757      1080
48      6   0.650  0.355    0.470         2   0.935   1.065       1         0.925         1.190      true        0.495       0.545         0.725      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.925 um is above the limit 0.905 um (NW.d, Cnt.e)
49      6   0.675  0.370    0.505         2   0.895   1.185       1         0.810         0.990      true        0.540       0.475         0.730     59  feasible      2275.4     154.92       2973      1080
50      6   0.635  0.400    0.425         2   0.850   1.135       1         0.825         1.055      true        0.540       0.520         0.705     59  feasible      2293.3     154.34       2915      1080
51      6   0.635  0.390    0.455         2   0.860   1.105       1         0.865         0.975      true        0.510       0.605         0.710     59  feasible      2278.3     156.17       2927      1080
52      6   0.610  0.360    0.430         2   0.775   1.105       1         0.850         1.035      true        0.455       0.575         0.720     59  feasible      2273.8     155.60       2856      1080
53      6   0.525  0.370    0.495         2   0.765   1.165       1         0.790         1.120      true        0.600       0.560         0.580     59  feasible      2284.7     153.36       2912      1080
54      6   0.570  0.360    0.590         2   0.665   1.210       1         0.660         1.095      true        0.525       0.610         0.530     59  feasible      2471.5     154.01       2927      1080
55      6   0.370  0.410    0.430         2   0.725   1.060       1         0.810         1.145      true        0.610       0.635         0.665     59  feasible      2343.8     155.04       2856      1080
56      7   0.675  0.405    0.495         2   0.900   1.070       1         0.890         1.240      true        0.540       0.585         0.690     59  feasible      2149.7     157.52       3080      1080
57      7   0.690  0.370    0.505         2   0.905   1.145       1         0.825         0.930      true        0.555       0.505         0.715      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.555 um is above the limit 0.55 um (inv_wp, Gat.d)
58      7   0.485  0.360    0.500         2   0.725   1.165       1         0.805         1.075      true        0.595       0.545         0.610     59  feasible      2260.1     153.44       2878      1080
59      7   0.650  0.385    0.405         2   0.835   1.065       1         0.800         1.140      true        0.515       0.585         0.740     59  feasible      2315.7     155.67       2930      1080
60      7   0.645  0.370    0.495         2   0.925   1.150       1         0.830         1.040      true        0.520       0.465         0.735     59  feasible      2244.0     154.83       2959      1080
61      7   0.660  0.395    0.440         2   0.840   1.200       1         0.855         1.020      true        0.545       0.590         0.680     59  feasible      2262.0     155.78       2972      1080
62      7   0.590  0.370    0.430         2   0.765   1.075       1         0.850         1.005      true        0.470       0.515         0.705     59  feasible      2289.3     153.98       2801      1080
63      7   0.510  0.385    0.505         2   0.695   1.070       1         0.745         1.120      true        0.635       0.625         0.595     59  feasible      2344.3     154.22       2905      1080
64      8   0.635  0.350    0.500         2   0.845   1.060       1         0.890         1.210      true        0.505       0.595         0.705     59  feasible      2143.8     157.52       3015      1080
65      8   0.675  0.395    0.480         2   0.870   1.065       1         0.900         1.210      true        0.525       0.600         0.710     59  feasible      2151.5     157.78       3055      1080
66      8   0.500  0.350    0.495         2   0.705   1.180       1         0.825         1.120      true        0.610       0.545         0.630     59  feasible      2223.6     154.18       2915      1080
67      8   0.620  0.370    0.510         2   0.900   1.115       1         0.855         1.015      true        0.520       0.425         0.720     59  feasible      2228.3     154.07       2913      1080
68      8   0.650  0.390    0.490         2   0.835   1.145       1         0.835         0.995      true        0.515       0.465         0.700     59  feasible      2259.0     154.16       2908      1080
69      8   0.505  0.390    0.485         2   0.840   1.120       1         0.730         1.110      true        0.590       0.540         0.580     59  feasible      2385.2     152.15       2873      1080
70      8   0.575  0.365    0.430         2   0.790   1.100       1         0.815         1.020      true        0.475       0.490         0.700     59  feasible      2309.6     153.13       2795      1080
71      8   0.660  0.395    0.465         2   0.805   1.210       1         0.865         1.015      true        0.525       0.550         0.730     59  feasible      2239.6     156.45       2982      1080
72      9   0.625  0.350    0.510         2   0.850   1.085       1         0.870         1.170      true        0.505       0.585         0.725     59  feasible      2161.1     157.47       3014      1080
73      9   0.610  0.370    0.490         2   0.840   1.070       1         0.855         1.220      true        0.520       0.575         0.670     59  feasible      2196.3     156.17       2986      1080
74      9   0.485  0.360    0.515         2   0.720   1.140       1         0.855         1.085      true        0.635       0.580         0.600     59  feasible      2213.5     154.63       2922      1080
75      9   0.620  0.375    0.490         2   0.900   1.050       1         0.865         1.065      true        0.550       0.415         0.725     59  feasible      2220.5     153.80       2906      1080
76      9   0.470  0.350    0.485         2   0.685   1.195       1         0.815         1.075      true        0.605       0.505         0.620     59  feasible      2251.9     152.87       2854      1080
77      9   0.635  0.380    0.460         2   0.865   1.220       1         0.870         1.010      true        0.525       0.485         0.715     59  feasible      2233.8     154.86       2945      1080
78      9   0.545  0.375    0.485         2   0.745   1.220       1         0.760         1.150      true        0.600       0.585         0.575     59  feasible      2347.2     153.66       2944      1080
79      9   0.570  0.370    0.430         2   0.770   1.070       1         0.905         0.965      true        0.455       0.550         0.675      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.905 um is above the limit 0.865 um (NW.d, Cnt.e)
80     10   0.640  0.360    0.485         2   0.845   1.050       1         0.885         1.235      true        0.520       0.605         0.715     59  feasible      2155.1     157.73       3029      1080
81     10   0.630  0.365    0.485         2   0.900   1.075       1         0.885         1.195      true        0.500       0.565         0.720     59  feasible      2160.0     156.98       3010      1080
82     10   0.625  0.360    0.500         2   0.855   1.100       1         0.885         1.185      true        0.505       0.590         0.725     59  feasible      2149.9     157.69       3028      1080
83     10   0.640  0.375    0.470         2   0.890   1.080       1         0.870         1.055      true        0.555       0.390         0.715     59  feasible      2222.7     153.15       2893      1080
84     10   0.480  0.365    0.510         2   0.710   1.205       1         0.870         1.025      true        0.645       0.580         0.640     59  feasible      2225.4     155.59       2942      1080
85     10   0.620  0.365    0.485         2   0.860   1.040       1         0.880         1.195      true        0.550       0.525         0.655     59  feasible      2175.6     155.10       2959      1080
86     10   0.475  0.360    0.455         2   0.675   1.200       1         0.775         1.020      true        0.585       0.505         0.600     59  feasible      2322.7     151.52       2789      1080
87     10   0.615  0.390    0.440         2   0.790   1.040       1         0.805         0.945      true        0.480       0.500         0.715     59  feasible      2359.1     153.29       2785      1080
88     11   0.635  0.365    0.465         2   0.875   1.040       1         0.895         1.185      true        0.525       0.545         0.650     59  feasible      2172.5     155.23       2950      1080
89     11   0.645  0.350    0.515         2   0.855   1.070       1         0.860         1.215      true        0.495       0.600         0.710     59  feasible      2159.0     157.73       3032      1080
90     11   0.680  0.395    0.500         2   0.910   1.030       1         0.905         1.155      true        0.510       0.605         0.715     59  feasible      2156.7     157.95       3046      1080
91     11   0.645  0.370    0.480         2   0.875   1.090       1         0.915         1.130      true        0.500       0.530         0.735     59  feasible      2154.4     156.73       2987      1080
92     11   0.645  0.380    0.450         2   0.860   1.080       1         0.905         1.050      true        0.570       0.360         0.715      -  infeasible         -          -          -         -  does not fit the row: entry inv_wn = 0.905 um is above the limit 0.885 um (NW.d, Cnt.e)
93     11   0.630  0.365    0.475         2   0.835   1.035       1         0.860         1.065      true        0.585       0.405         0.715     59  feasible      2230.7     153.18       2880      1080
94     11   0.480  0.365    0.520         2   0.700   1.110       1         0.850         1.150      true        0.655       0.565         0.615     59  feasible      2205.9     154.97       2942      1080
95     11   0.480  0.365    0.445         2   0.685   1.180       1         0.805         1.015      true        0.580       0.480         0.610     59  feasible      2299.4     151.36       2776      1080

pareto set (delay, energy, static current, area; feasible candidates only)
 #  prop_w  sum_w  carry_w  carry_nf  buf_wn  buf_wp  buf_nf  carry_inv_wn  carry_inv_wp  restorer  prop_rest_w  sum_rest_w  carry_rest_w  sites  delay_ps  energy_fj  static_pa  level_mv  delay_x_energy_ps_fj  note
11   0.485  0.405    0.450         2   0.710   0.780       1         0.350         0.720      true        0.505       0.805         0.575     59    3781.4     150.62       2523      1080            569554.468
47   0.600  0.485    0.420         2   0.690   0.915       1         0.850         0.855      true        0.590       0.570         0.660     59    2428.5     153.79       2757      1080            373479.015
62   0.590  0.370    0.430         2   0.765   1.075       1         0.850         1.005      true        0.470       0.515         0.705     59    2289.3     153.98       2801      1080            352506.414
64   0.635  0.350    0.500         2   0.845   1.060       1         0.890         1.210      true        0.505       0.595         0.705     59    2143.8     157.52       3015      1080            337691.376
74   0.485  0.360    0.515         2   0.720   1.140       1         0.855         1.085      true        0.635       0.580         0.600     59    2213.5     154.63       2922      1080            342273.505
75   0.620  0.375    0.490         2   0.900   1.050       1         0.865         1.065      true        0.550       0.415         0.725     59    2220.5     153.80       2906      1080            341512.900
76   0.470  0.350    0.485         2   0.685   1.195       1         0.815         1.075      true        0.605       0.505         0.620     59    2251.9     152.87       2854      1080            344247.953
83   0.640  0.375    0.470         2   0.890   1.080       1         0.870         1.055      true        0.555       0.390         0.715     59    2222.7     153.15       2893      1080            340406.505
85   0.620  0.365    0.485         2   0.860   1.040       1         0.880         1.195      true        0.550       0.525         0.655     59    2175.6     155.10       2959      1080            337435.560
88   0.635  0.365    0.465         2   0.875   1.040       1         0.895         1.185      true        0.525       0.545         0.650     59    2172.5     155.23       2950      1080            337237.175  chosen
91   0.645  0.370    0.480         2   0.875   1.090       1         0.915         1.130      true        0.500       0.530         0.735     59    2154.4     156.73       2987      1080            337659.112
93   0.630  0.365    0.475         2   0.835   1.035       1         0.860         1.065      true        0.585       0.405         0.715     59    2230.7     153.18       2880      1080            341698.626
94   0.480  0.365    0.520         2   0.700   1.110       1         0.850         1.150      true        0.655       0.565         0.615     59    2205.9     154.97       2942      1080            341848.323
95   0.480  0.365    0.445         2   0.685   1.180       1         0.805         1.015      true        0.580       0.480         0.610     59    2299.4     151.36       2776      1080            348037.184

chosen: #88, least delay x energy among the Pareto points within 74 sites
```

## Chosen point beside the start vector

| entry | start (#0) | chosen (#88) |
|---|---|---|
| prop_w | 0.500 | 0.635 |
| sum_w | 0.350 | 0.365 |
| carry_w | 0.500 | 0.465 |
| carry_nf | 2 | 2 |
| buf_wn | 0.740 | 0.875 |
| buf_wp | 1.120 | 1.040 |
| buf_nf | 1 | 1 |
| sum_inv_wn | 0.740 | 0.740 |
| sum_inv_wp | 1.120 | 1.120 |
| sum_inv_nf | 1 | 1 |
| carry_inv_wn | 0.740 | 0.895 |
| carry_inv_wp | 1.120 | 1.185 |
| carry_inv_nf | 1 | 1 |
| restorer | true | true |
| prop_rest_w | 0.600 | 0.525 |
| sum_rest_w | 0.600 | 0.545 |
| carry_rest_w | 0.600 | 0.650 |
| rest_l | 0.130 | 0.130 |
| sites | 59 | 59 |
| delay_ps | 2346.3 | 2172.5 |
| energy_fj | 153.72 | 155.23 |
| static_pa | 2891 | 2950 |
| level_mv | 1080 | 1080 |

## A second seed

Run: `python -m bupal loop cpl_fa_1 --seed 2 --budget 96 --workers 4` at commit 6ed926f, after
the seed 1 vector above was committed, so its candidate #0 (the start vector of that run) is seed
1's chosen point; 15.0 min on 4 workers; of 96 candidates 70 feasible and 26 infeasible (its tables
in build/loop/cpl_fa_1/seed2/tables.txt, build output, not committed). Chosen: #81.

| entry or figure | seed 1 chosen (#88) | seed 2 chosen (#81) | moved |
|---|---|---|---|
| prop_w | 0.635 | 0.685 | +0.050 um |
| sum_w | 0.365 | 0.370 | +0.005 um |
| carry_w | 0.465 | 0.525 | +0.060 um |
| carry_nf | 2 | 2 | - |
| buf_wn / buf_wp | 0.875 / 1.040 | 0.805 / 1.115 | -0.070 / +0.075 um |
| carry_inv_wn / carry_inv_wp | 0.895 / 1.185 | 0.900 / 1.065 | +0.005 / -0.120 um |
| prop, sum, carry rest_w | 0.525, 0.545, 0.650 | 0.480, 0.490, 0.600 | -0.045, -0.055, -0.050 um |
| delay_ps (ripple path, worse corner) | 2172.5 | 2195.3 | +1.0% |
| energy_fj | 155.23 | 152.34 | -1.9% |
| delay x energy | 337237 | 334432 | -0.8% |

Both seeds land within 0.12 um of each other in every entry and within 2% in every figure: the
optimum is flat at this budget. The committed vector stays seed 1's.
