* bias: the bias lines at the operating point of the whole buffer, unity gain at VDD/2, rated load
* pr_bias is the configuration's cell (its extraction); the blocks around it are read in here.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/netlist/pr_steer.spice
.include $ROOT/netlist/pr_input.spice
.include $ROOT/netlist/pr_sum.spice
.include $ROOT/netlist/pr_out.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-5
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vin sig 0 {vdd/2}
Rinp sig inp 1k
Vfb out inn 0
* starting guess for the operating point (unity gain: OUT near its input)
.nodeset v(out)={vdd/2}
.control
set num_threads=1
op

* one row of line voltages for measure/bias_lines.py; a failed operating point leaves no
* vectors, so the lets below fail and void the run
let vbn_t = v(xdut.vbn_t)
let vbp_t = v(xdut.vbp_t)
let vbp_f = v(xdut.vbp_f)
let vcp = v(xdut.vcp)
let vcn = v(xdut.vcn)
let vab_p = v(xdut.vab_p)
let vab_n = v(xdut.vab_n)
let vcs = v(xdut.vcs)
echo "vbn_t vbp_t vbp_f vcp vcn vab_p vab_n vcs" > lines.txt
echo "$&vbn_t $&vbp_t $&vbp_f $&vcp $&vcn $&vab_p $&vab_n $&vcs" >> lines.txt
.endc
.end
