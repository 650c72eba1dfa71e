# Bupal sizing loop: cpl_d2s_1

Use case: size cpl_d2s_1 by the sizing loop of the Bupal architecture, section 5: each batch drawn, judged by one kit DRC run, extracted and simulated in context at both locked corners; chosen: the least delay x energy among the feasible Pareto points within 8 sites.

Accept: same seed, same chosen point and byte-equal tables with 1 and with 3 workers (tests/test_loop.py).

Run: `python -m bupal loop cpl_d2s_1 --seed 1 --budget 48 --workers 2 --write`, commit d01e076, 2 workers (one ngspice thread each).

| what | value |
|---|---|
| seed | 1 |
| budget | 48 candidates, batches of 8, the first 2 a Latin hypercube |
| candidates | 48: 48 distinct, 3 refused by the generator, 0 failing DRC, 45 simulated, 45 feasible |
| wall time | 3.8 min on 2 workers |
| evaluations per core-minute | 6.00 (simulated candidates / wall minutes / workers) |
| area cap | 8 sites: the start vector's 6 sites x 1.25, rounded up |

## Tables

```text
sizing loop cpl_d2s_1: seed 1, budget 48 candidates, batch 8, 2 Latin hypercube batches
varied (lengths um): pd_w 0.300..0.960, rest_w 0.300..0.555, rest_l 0.130..0.300, inv_wn 0.300..0.960, inv_wp 0.300..1.240
fixed at the start vector: inv_nf 1
area cap: 8 sites
figures: the worse of the two corners; delay 0.1 ps, energy 0.01 fJ, static current 1 pA, pass-node high level 1 mV

candidates
 #  batch   pd_w  rest_w  rest_l  inv_wn  inv_wp  sites  outcome     delay_ps  energy_fj  static_pa  level_mv  note
 0      0  0.500   0.300   0.130   0.740   1.120      6  feasible       244.7      27.62        610      1080  start vector
 1      0  0.755   0.380   0.180   0.375   0.605      6  feasible       253.2      26.79        485      1080
 2      0  0.570   0.500   0.155   0.765   0.780      6  feasible       227.2      30.66        572      1080
 3      0  0.460   0.535   0.280   0.825   0.655      7  feasible       315.5      31.09        474      1080
 4      0  0.555   0.455   0.295   0.890   1.225      -  infeasible         -          -          -         -  does not fit the row: entry inv_wp = 1.225 um is above the limit 1.18 um (pSD.i, Act.b; pMOS bottom from M1.b, Cnt.e, Gat.b)
 5      0  0.790   0.450   0.185   0.730   0.820      6  feasible       232.5      29.10        606      1080
 6      0  0.410   0.430   0.170   0.925   1.150      -  infeasible         -          -          -         -  does not fit the row: entry inv_wp = 1.15 um is above the limit 1.145 um (pSD.i, Act.b; pMOS bottom from M1.b, Cnt.e, Gat.b)
 7      0  0.880   0.555   0.215   0.835   0.320      -  infeasible         -          -          -         -  does not fit the row: entry rest_w = 0.555 um is above the limit 0.505 um (M1.b, Gat.b, Cnt.e)
 8      1  0.365   0.475   0.235   0.520   0.960      6  feasible       345.5      30.89        568      1080
 9      1  0.845   0.340   0.140   0.515   1.055      6  feasible       232.4      27.58        676      1080
10      1  0.705   0.405   0.245   0.610   0.365      7  feasible       272.9      27.45        366      1080
11      1  0.500   0.305   0.270   0.320   0.870      7  feasible       376.6      25.56        495      1080
12      1  0.645   0.520   0.205   0.605   0.465      6  feasible       242.2      29.56        446      1080
13      1  0.675   0.355   0.150   0.670   0.540      6  feasible       220.3      26.97        439      1080
14      1  0.940   0.395   0.265   0.445   0.700      7  feasible       315.0      28.38        555      1080
15      1  0.320   0.320   0.225   0.415   0.995      6  feasible       364.3      26.77        524      1080
16      2  0.555   0.385   0.165   0.650   0.695      6  feasible       240.0      27.50        486      1080
17      2  0.695   0.415   0.205   0.390   0.410      6  feasible       258.4      27.06        395      1080
18      2  0.700   0.455   0.275   0.545   0.485      7  feasible       294.4      28.54        427      1080
19      2  0.425   0.320   0.205   0.395   0.915      6  feasible       321.2      26.18        514      1080
20      2  0.520   0.355   0.235   0.440   0.870      7  feasible       316.7      26.64        522      1080
21      2  0.825   0.450   0.175   0.670   0.490      6  feasible       215.5      28.39        482      1080
22      2  0.770   0.375   0.160   0.595   0.560      6  feasible       222.8      27.14        474      1080
23      2  0.540   0.365   0.255   0.835   0.315      7  feasible       286.4      26.65        324      1080
24      3  0.665   0.360   0.135   0.635   0.635      6  feasible       212.8      27.47        480      1080
25      3  0.935   0.450   0.200   0.635   0.545      6  feasible       235.3      28.88        523      1080
26      3  0.740   0.345   0.185   0.495   0.635      6  feasible       256.8      26.50        481      1080
27      3  0.810   0.410   0.205   0.495   0.485      6  feasible       249.7      27.41        452      1080
28      3  0.595   0.390   0.220   0.650   0.330      6  feasible       257.8      26.74        326      1080
29      3  0.565   0.325   0.275   0.860   0.340      7  feasible       312.0      26.19        318      1080
30      3  0.455   0.340   0.195   0.330   0.975      6  feasible       315.6      26.58        552      1080
31      3  0.435   0.375   0.240   0.460   0.740      6  feasible       321.2      27.03        460      1080
32      4  0.650   0.325   0.140   0.600   0.725      6  feasible       227.6      26.73        497      1080
33      4  0.815   0.350   0.150   0.670   0.725      6  feasible       221.7      27.31        544      1080
34      4  0.740   0.365   0.160   0.365   0.500      6  feasible       238.3      26.35        436      1080
35      4  0.690   0.310   0.205   0.645   0.675      6  feasible       279.9      26.21        470      1080
36      4  0.575   0.405   0.200   0.655   0.315      6  feasible       243.9      26.99        325      1080
37      4  0.520   0.335   0.280   0.755   0.455      7  feasible       321.6      26.24        340      1080
38      4  0.480   0.315   0.295   0.815   0.395      7  feasible       338.4      25.87        298      1080
39      4  0.460   0.360   0.200   0.485   1.050      6  feasible       302.7      27.44        589      1080
40      5  0.675   0.355   0.155   0.640   0.600      6  feasible       227.1      26.98        463      1080
41      5  0.705   0.330   0.135   0.665   0.390      6  feasible       206.3      26.50        370      1080
42      5  0.725   0.345   0.155   0.645   0.620      6  feasible       227.4      26.90        478      1080
43      5  0.800   0.370   0.180   0.350   0.540      6  feasible       253.7      26.52        464      1080
44      5  0.570   0.385   0.210   0.645   0.385      6  feasible       256.4      26.73        347      1080
45      5  0.610   0.400   0.220   0.790   0.315      6  feasible       251.6      27.17        346      1080
46      5  0.705   0.300   0.195   0.675   0.790      6  feasible       279.5      26.37        518      1080
47      5  0.570   0.360   0.260   0.795   0.315      7  feasible       289.5      26.55        318      1080

pareto set (delay, energy, static current, area; feasible candidates only)
 #   pd_w  rest_w  rest_l  inv_wn  inv_wp  sites  delay_ps  energy_fj  static_pa  level_mv  delay_x_energy_ps_fj  note
11  0.500   0.305   0.270   0.320   0.870      7     376.6      25.56        495      1080              9625.896
19  0.425   0.320   0.205   0.395   0.915      6     321.2      26.18        514      1080              8409.016
23  0.540   0.365   0.255   0.835   0.315      7     286.4      26.65        324      1080              7632.560
28  0.595   0.390   0.220   0.650   0.330      6     257.8      26.74        326      1080              6893.572
29  0.565   0.325   0.275   0.860   0.340      7     312.0      26.19        318      1080              8171.280
34  0.740   0.365   0.160   0.365   0.500      6     238.3      26.35        436      1080              6279.205
35  0.690   0.310   0.205   0.645   0.675      6     279.9      26.21        470      1080              7336.179
36  0.575   0.405   0.200   0.655   0.315      6     243.9      26.99        325      1080              6582.861
38  0.480   0.315   0.295   0.815   0.395      7     338.4      25.87        298      1080              8754.408
41  0.705   0.330   0.135   0.665   0.390      6     206.3      26.50        370      1080              5466.950  chosen
44  0.570   0.385   0.210   0.645   0.385      6     256.4      26.73        347      1080              6853.572
47  0.570   0.360   0.260   0.795   0.315      7     289.5      26.55        318      1080              7686.225

chosen: #41, least delay x energy among the Pareto points within 8 sites
```

## Chosen point beside the start vector

| entry | start (#0) | chosen (#41) |
|---|---|---|
| pd_w | 0.500 | 0.705 |
| rest_w | 0.300 | 0.330 |
| rest_l | 0.130 | 0.135 |
| inv_wn | 0.740 | 0.665 |
| inv_wp | 1.120 | 0.390 |
| inv_nf | 1 | 1 |
| sites | 6 | 6 |
| delay_ps | 244.7 | 206.3 |
| energy_fj | 27.62 | 26.50 |
| static_pa | 610 | 370 |
| level_mv | 1080 | 1080 |
