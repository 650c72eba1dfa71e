* skew_s2d: cpl_s2d_1, |t(Y) - t(Y_N)| at 50% for each edge of A.
* Reference load 5 fF on each output; A a straight ramp of 50 ps 20-80%
* (83.3 ps 0-100%), the driver signoff's arcs check assumes by default.
* Delays in ps, from A at 50% to each output at 50%.
.param tr = {50p / 0.6}
Vdd vdd 0 {vdd}
Vss vss 0 0
Va a 0 pwl(0 0 1n 0 {1n + tr} {vdd} 4n {vdd} {4n + tr} 0)
X1 a y yn vdd vss cpl_s2d_1
Cy y 0 5f
Cyn yn 0 5f
.tran 0.5p 7n
.meas tran ty_r trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} rise=1
.meas tran tyn_f trig v(a) val={vdd / 2} rise=1 targ v(yn) val={vdd / 2} fall=1
.meas tran ty_f trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} fall=1
.meas tran tyn_r trig v(a) val={vdd / 2} fall=1 targ v(yn) val={vdd / 2} rise=1
.meas tran a_rise_y_ps param = {ty_r * 1e12}
.meas tran a_rise_y_n_ps param = {tyn_f * 1e12}
.meas tran a_fall_y_ps param = {ty_f * 1e12}
.meas tran a_fall_y_n_ps param = {tyn_r * 1e12}
.meas tran skew_a_rise_ps param = {abs(ty_r - tyn_f) * 1e12}
.meas tran skew_a_fall_ps param = {abs(ty_f - tyn_r) * 1e12}
.meas tran skew_ps param = {max(abs(ty_r - tyn_f), abs(ty_f - tyn_r)) * 1e12}
.end
