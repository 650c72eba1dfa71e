# Bupal sizing loop: cpl_xor2_1

Use case: size cpl_xor2_1 by the sizing loop of the Bupal architecture, section 5: each batch drawn, judged by one kit DRC run, extracted and simulated in context at both locked corners; chosen: the least delay x energy among the feasible Pareto points within 18 sites.

Accept: same seed, same chosen point and byte-equal tables with 1 and with 3 workers (tests/test_loop.py).

Run: `python -m bupal loop cpl_xor2_1 --seed 1 --budget 64 --workers 4 --write`, commit cce022c, 4 workers (one ngspice thread each).

| what | value |
|---|---|
| seed | 1 |
| budget | 64 candidates, batches of 8, the first 2 a Latin hypercube |
| candidates | 64: 64 distinct, 6 refused by the generator, 0 failing DRC, 58 simulated, 50 feasible |
| wall time | 6.1 min on 4 workers |
| evaluations per core-minute | 2.36 (simulated candidates / wall minutes / workers) |
| area cap | 18 sites: the start vector's 14 sites x 1.25, rounded up |

## Tables

```text
sizing loop cpl_xor2_1: seed 1, budget 64 candidates, batch 8, 2 Latin hypercube batches
varied (lengths um): pass_w 0.350..0.730, inv_wn 0.300..0.935, inv_wp 0.300..1.240, restorer false..true, rest_w 0.300..0.740, rest_l 0.130..0.300
fixed at the start vector: inv_nf 1
gated: rest_w, rest_l at the start vector while restorer is false
area cap: 18 sites
figures: the worse of the two corners; delay 0.1 ps, energy 0.01 fJ, static current 1 pA, pass-node high level 1 mV

candidates
 #  batch  pass_w  inv_wn  inv_wp  restorer  rest_w  rest_l  sites  outcome     delay_ps  energy_fj  static_pa  level_mv  note
 0      0   0.500   0.740   1.120      true   0.300   0.130     14  feasible       249.0      63.52        801      1080  start vector
 1      0   0.435   0.545   0.385     false   0.300   0.130     14  infeasible         -          -       3401       912  did not switch: xdut.X_N at 0.282 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
 2      0   0.650   0.475   1.085      true   0.730   0.140      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.73 um is above the limit 0.59 um (inv_wp, Gat.d)
 3      0   0.455   0.425   1.220     false   0.300   0.130     14  infeasible         -          -      12512       912  did not switch: xdut.X_N at 0.162 V 2 ns after the edge at 2 ns, logic wants VSS (typ_1p20V_25C)
 4      0   0.665   0.880   0.935      true   0.595   0.240      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.595 um is above the limit 0.575 um (inv_wp, Gat.d)
 5      0   0.560   0.660   0.525      true   0.420   0.275     14  feasible       296.4      62.23        588      1080
 6      0   0.605   0.760   1.135      true   0.340   0.295     15  feasible       308.3      70.63        846      1080
 7      0   0.385   0.610   0.425     false   0.300   0.130     14  infeasible         -          -       3920       911  did not switch: xdut.X_N at 0.286 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
 8      1   0.725   0.465   0.870      true   0.300   0.145     14  feasible       268.0      61.52        739      1080
 9      1   0.505   0.685   0.645      true   0.515   0.190     14  feasible       267.8      62.87        675      1080
10      1   0.480   0.800   0.605     false   0.300   0.130     14  infeasible         -          -       6015       912  did not switch: xdut.X_N at 0.139 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
11      1   0.695   0.310   0.795      true   0.645   0.250      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.645 um is above the limit 0.545 um (inv_wp, Gat.d)
12      1   0.545   0.930   0.315     false   0.300   0.130     14  infeasible     641.5      53.43       2659       912  pass-node level off: lowest high level 1012.1 mV at typ_1p20V_25C, under VDD - 100 mV (1100 mV)
13      1   0.595   0.370   0.995     false   0.300   0.130     14  infeasible         -          -       9980       913  did not switch: xdut.X_N at 0.492 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
14      1   0.375   0.595   0.700     false   0.300   0.130     14  infeasible         -          -       7116       911  did not switch: xdut.X_N at 0.397 V 2 ns after the edge at 2 ns, logic wants VSS (slow_1p08V_125C)
15      1   0.415   0.820   0.815      true   0.375   0.260     14  feasible       296.8      64.80        677      1080
16      2   0.430   0.820   1.210      true   0.370   0.145     14  feasible       258.7      65.86        858      1080
17      2   0.685   0.555   0.890      true   0.305   0.175     14  feasible       267.3      62.19        746      1080
18      2   0.575   0.620   0.765      true   0.470   0.135     14  feasible       230.2      61.40        741      1080
19      2   0.605   0.690   0.420     false   0.300   0.130     14  infeasible     762.7      55.57       3828       913  pass-node level off: lowest high level 1018.1 mV at typ_1p20V_25C, under VDD - 100 mV (1100 mV)
20      2   0.450   0.885   1.015      true   0.300   0.140     14  feasible       253.0      64.05        775      1080
21      2   0.725   0.445   0.755      true   0.320   0.155     14  feasible       269.0      60.57        697      1080
22      2   0.445   0.725   0.970      true   0.510   0.200     14  feasible       266.0      65.83        786      1080
23      2   0.610   0.700   0.410      true   0.465   0.270      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.465 um is above the limit 0.41 um (inv_wp, Gat.d)
24      3   0.570   0.630   0.630      true   0.515   0.175     14  feasible       262.9      61.75        688      1080
25      3   0.725   0.530   0.710      true   0.310   0.130     14  feasible       242.2      60.50        692      1080
26      3   0.725   0.580   0.900      true   0.305   0.145     14  feasible       253.1      63.18        776      1080
27      3   0.565   0.735   0.490      true   0.445   0.200     14  feasible       314.8      61.69        616      1080
28      3   0.545   0.685   0.370      true   0.435   0.265      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.435 um is above the limit 0.37 um (inv_wp, Gat.d)
29      3   0.595   0.670   0.695      true   0.500   0.145     14  feasible       247.6      62.64        739      1080
30      3   0.705   0.470   0.785      true   0.315   0.140     14  feasible       258.8      60.56        704      1080
31      3   0.715   0.375   1.065      true   0.355   0.135     14  feasible       277.9      63.02        820      1080
32      4   0.565   0.535   0.695      true   0.515   0.170     14  feasible       244.6      61.19        695      1080
33      4   0.720   0.525   0.710      true   0.300   0.140     14  feasible       250.8      60.43        684      1080
34      4   0.525   0.620   0.525      true   0.455   0.195     14  feasible       291.2      59.82        595      1080
35      4   0.590   0.710   0.615      true   0.460   0.190     14  feasible       266.9      62.49        682      1080
36      4   0.555   0.640   0.415      true   0.370   0.300     15  feasible       347.3      60.50        514      1080
37      4   0.515   0.630   0.610      true   0.380   0.210     14  feasible       261.0      59.50        600      1080
38      4   0.630   0.595   0.890      true   0.420   0.145     14  feasible       232.6      62.24        784      1080
39      4   0.700   0.470   0.675      true   0.330   0.145     14  feasible       255.3      59.73        664      1080
40      5   0.580   0.600   0.885      true   0.455   0.140     14  feasible       229.9      62.05        778      1080
41      5   0.685   0.475   0.700      true   0.360   0.145     14  feasible       246.3      59.35        681      1080
42      5   0.705   0.565   0.605      true   0.310   0.160     14  feasible       255.0      59.99        645      1080
43      5   0.690   0.500   0.670      true   0.350   0.140     14  feasible       245.5      60.10        672      1080
44      5   0.475   0.645   0.655      true   0.470   0.200     14  feasible       261.6      61.61        640      1080
45      5   0.535   0.595   0.480      true   0.510   0.200      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.51 um is above the limit 0.48 um (inv_wp, Gat.d)
46      5   0.550   0.675   0.470      true   0.390   0.275     14  feasible       318.0      61.19        554      1080
47      5   0.555   0.620   0.385      true   0.370   0.285     15  feasible       367.2      59.44        498      1080
48      6   0.580   0.605   0.705      true   0.495   0.135     14  feasible       241.6      61.24        726      1080
49      6   0.580   0.670   0.965      true   0.440   0.135     14  feasible       226.6      63.57        820      1080
50      6   0.705   0.490   0.720      true   0.350   0.145     14  feasible       250.8      60.69        697      1080
51      6   0.710   0.585   0.660      true   0.330   0.135     14  feasible       243.3      60.86        685      1080
52      6   0.680   0.525   0.685      true   0.365   0.155     14  feasible       244.1      59.99        683      1080
53      6   0.680   0.485   0.535      true   0.310   0.140     14  feasible       267.0      56.94        591      1080
54      6   0.720   0.540   0.560      true   0.310   0.165     14  feasible       268.1      59.52        627      1080
55      6   0.510   0.670   0.560      true   0.375   0.200     14  feasible       274.5      59.45        586      1080
56      7   0.605   0.685   0.760      true   0.515   0.135     14  feasible       236.9      63.49        784      1080
57      7   0.595   0.615   0.915      true   0.485   0.145     14  feasible       229.4      63.20        810      1080
58      7   0.575   0.715   0.980      true   0.460   0.135     14  feasible       224.4      64.78        842      1080
59      7   0.695   0.455   0.670      true   0.375   0.150     14  feasible       254.0      60.17        675      1080
60      7   0.690   0.500   0.585      true   0.370   0.165     14  feasible       262.2      59.84        641      1080
61      7   0.700   0.530   0.615      true   0.310   0.140     14  feasible       249.6      59.25        642      1080
62      7   0.685   0.485   0.735      true   0.375   0.135     14  feasible       238.7      59.78        706      1080
63      7   0.580   0.555   0.655      true   0.460   0.145     14  feasible       246.7      59.84        677      1080

pareto set (delay, energy, static current, area; feasible candidates only)
 #  pass_w  inv_wn  inv_wp  restorer  rest_w  rest_l  sites  delay_ps  energy_fj  static_pa  level_mv  delay_x_energy_ps_fj  note
18   0.575   0.620   0.765      true   0.470   0.135     14     230.2      61.40        741      1080             14134.280  chosen
25   0.725   0.530   0.710      true   0.310   0.130     14     242.2      60.50        692      1080             14653.100
36   0.555   0.640   0.415      true   0.370   0.300     15     347.3      60.50        514      1080             21011.650
37   0.515   0.630   0.610      true   0.380   0.210     14     261.0      59.50        600      1080             15529.500
40   0.580   0.600   0.885      true   0.455   0.140     14     229.9      62.05        778      1080             14265.295
41   0.685   0.475   0.700      true   0.360   0.145     14     246.3      59.35        681      1080             14617.905
43   0.690   0.500   0.670      true   0.350   0.140     14     245.5      60.10        672      1080             14754.550
46   0.550   0.675   0.470      true   0.390   0.275     14     318.0      61.19        554      1080             19458.420
47   0.555   0.620   0.385      true   0.370   0.285     15     367.2      59.44        498      1080             21826.368
49   0.580   0.670   0.965      true   0.440   0.135     14     226.6      63.57        820      1080             14404.962
51   0.710   0.585   0.660      true   0.330   0.135     14     243.3      60.86        685      1080             14807.238
52   0.680   0.525   0.685      true   0.365   0.155     14     244.1      59.99        683      1080             14643.559
53   0.680   0.485   0.535      true   0.310   0.140     14     267.0      56.94        591      1080             15202.980
55   0.510   0.670   0.560      true   0.375   0.200     14     274.5      59.45        586      1080             16319.025
57   0.595   0.615   0.915      true   0.485   0.145     14     229.4      63.20        810      1080             14498.080
58   0.575   0.715   0.980      true   0.460   0.135     14     224.4      64.78        842      1080             14536.632
61   0.700   0.530   0.615      true   0.310   0.140     14     249.6      59.25        642      1080             14788.800
62   0.685   0.485   0.735      true   0.375   0.135     14     238.7      59.78        706      1080             14269.486
63   0.580   0.555   0.655      true   0.460   0.145     14     246.7      59.84        677      1080             14762.528

chosen: #18, least delay x energy among the Pareto points within 18 sites
```

## Chosen point beside the start vector

| entry | start (#0) | chosen (#18) |
|---|---|---|
| pass_w | 0.500 | 0.575 |
| inv_wn | 0.740 | 0.620 |
| inv_wp | 1.120 | 0.765 |
| inv_nf | 1 | 1 |
| restorer | true | true |
| rest_w | 0.300 | 0.470 |
| rest_l | 0.130 | 0.135 |
| sites | 14 | 14 |
| delay_ps | 249.0 | 230.2 |
| energy_fj | 63.52 | 61.40 |
| static_pa | 801 | 741 |
| level_mv | 1080 | 1080 |
