* Test deck for python -m bupal study: its measure names a node that does not exist.
.include corner.inc
V1 in 0 {vdd}
R1 in out 1k
R2 out 0 1k
.control
set num_threads=1
op
meas op v_out_v find v(nonode)
echo "v_out_v = $&v_out_v"
.endc
.end
