* Test deck for python -m bupal study: an element line ngspice cannot read.
.include corner.inc
V1 in 0 {vdd}
R1 in out 1k
R2 out 0 1k 5k 7k
.control
set num_threads=1
op
let v_out_v = v(out)
echo "v_out_v = $&v_out_v"
.endc
.end
