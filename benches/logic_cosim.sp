search logic co-simulation with a behavioural node A

.include $ROOT/spice/search.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=50n
.param lsb=0.28u
.param balance={40.3*lsb}

* supply
Vdd vdd 0 {vdd}

* clock and reset
Vclock clock_source 0 pulse(0 {vdd} 25n 200p 200p {0.5*period-200p} {period})
Rclock clock_source clk 50
Vreset reset_source 0 pwl(0 0 200n 0 200.2n {vdd})
Rreset reset_source rstn 50

* offset pins at 25
Rofs0 vdd ofs0 1k
Rofs1 ofs1 0 1k
Rofs2 ofs2 0 1k
Rofs3 vdd ofs3 1k
Rofs4 vdd ofs4 1k
Rofs5 ofs5 0 1k

* node A and calcmp as one behavioural comparator
* The half-LSB source of calibration is added to the balance current.
Bnode node_a 0 V={vdd}*u({balance}+0.5*{lsb}-{lsb}*(u(v(code0)-0.5*{vdd})+2*u(v(code1)-0.5*{vdd})+4*u(v(code2)-0.5*{vdd})+8*u(v(code3)-0.5*{vdd})+16*u(v(code4)-0.5*{vdd})+32*u(v(code5)-0.5*{vdd})))
Rnode node_a cmp 10k
Cnode cmp 0 2p

* device under test
Xsearch clk rstn cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 code0 code1 code2 code3 code4 code5 pre cal done err vdd 0 search_io

.control
save clk rstn cmp pre cal done err code0 code1 code2 code3 code4 code5 vdd
tran 2n 7u

let half = 0.5 * v(vdd)[0]
meas tran t_clock when v(clk)=$&half rise=1
meas tran t_next when v(clk)=$&half rise=2
meas tran t_reset when v(rstn)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1

let clock_period = t_next - t_clock
let cal_cycles = floor((t_done - t_clock) / clock_period) - floor((t_reset - t_clock) / clock_period)
let last = length(time) - 1
let code = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half) + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half) + 32 * (v(code5)[last] gt half)
let error = v(err)[last] gt half
echo "cal_cycles = $&cal_cycles"
echo "code = $&code"
echo "err = $&error"
.endc

.end
