* ============================================================================================
* startup.sp: bias start-up on 1 us and 100 us supply ramps
* ============================================================================================
* The bias feeds the buffer's and the comparator's own IB pins, each through a 0 V source, with
* both blocks in their reset state (auto-zero closed, top plate reset). The post script prints
* t_start_us, the time from the supply reaching its final value to both currents staying within
* 5 % of their final values, the worse of the two ramps.

.param tr = 1u

.include "$ROOT/cells/bias.spice"
.include "$ROOT/cells/buffer.spice"
.include "$ROOT/cells/bsw.spice"
.include "$ROOT/cells/comparator.spice"

* ---- supply and references -------------------------------------------------------------------
VDDS vdds 0 pwl(0 0 {tr} {vdd})
RS   vdds vdd 1
VRN  vrn0 0 0.15
RRN  vrn0 vrefn 100
VVIN vin0 0 0.3
RVIN vin0 vin 1k

* ---- logic levels that follow the supply -----------------------------------------------------
* FAST_Q is a logic high in fast mode, 0 in low-power mode.
BFQ  fq  0 V = {fast} * v(vdd)
BHI  hi  0 V = v(vdd)
VLO  lo  0 0

* ---- bias and its loads ----------------------------------------------------------------------
XB   vdd 0 fq ibuf icmp bias
VMB  pb ibuf 0
VMC  pc icmp 0
XBUF vdd 0 pb vrefn vrefn out hi lo vrefn buffer
XCMP vdd 0 pc vin vrefn vrefn lo hi lo hi hi lo lo cd cdb comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

alterparam tr=1u
reset
tran 5n 16u 0 10n
wrdata startup_1us.txt v(vdd) i(vmb) i(vmc)

alterparam tr=100u
reset
tran 50n 115u 0 100n
wrdata startup_100us.txt v(vdd) i(vmb) i(vmc)
.endc
.end
