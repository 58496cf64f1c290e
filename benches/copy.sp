* ============================================================================================
* copy.sp: full-scale copy settling in one clock
* ============================================================================================
* settle_err_lsb is the worse of two copies' |V(F) one clock after the copy's edge - V(F) after
* six clocks|, so offset and gain error cancel out of it. Copy A reads C0 (VREFP) into C1
* (VREFN), copy B reads C3 (VREFN) into C2 (VREFP). A sample phase of six clocks comes first
* because the state at t = 0 is not one the circuit meets in use.

.param tck = {62.5n + (1 - fast) * 562.5n}
.param ts  = {6 * tck}
.param tb  = {ts + 6 * tck}
.param te  = {ts + 12 * tck}
.param e   = 1n
.csparam tckv = {tck}
.csparam tsv  = {ts}
.csparam tbv  = {tb}
.csparam tev  = {te}

.include "$ROOT/cells/bias.spice"
.include "$ROOT/cells/swdrv.spice"
.include "$ROOT/cells/buffer.spice"
.include "$ROOT/cells/bsw.spice"
.include "$ROOT/cells/dac_core.spice"

* ---- supply, references, bias ----------------------------------------------------------------
VDD  vdd0 0 {vdd}
RDD  vdd0 vdd 1
VRP  vrp0 0 0.45
RRP  vrp0 vrefp 100
VRN  vrn0 0 0.15
RRN  vrn0 vrefn 100
VFQ  fql  0 {fast * vdd}
XDFQ vdd 0 fql fq fqb swdrv
XBIAS vdd 0 fq ibuf icmp bias
* comparator's bias input
XLC  icmp icmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- logic lines, 1 ns edges -----------------------------------------------------------------
* Every switch is open at t = 0, so the bootstraps charge before the sample phase closes them.
VSMP smpl 0 pwl(0 0 2n 0 {2n + e} {vdd} {ts} {vdd} {ts + e} 0)
VCPA cpal 0 pwl(0 0 {ts} 0 {ts + e} {vdd} {tb} {vdd} {tb + e} 0)
VCPB cpbl 0 pwl(0 0 {tb} 0 {tb + e} {vdd} {te} {vdd} {te + e} 0)
VLO  lo   0 0
VHI  hi   0 {vdd}

* ---- switch drivers --------------------------------------------------------------------------
XDIN0 vdd 0 smpl IN0 IN0B swdrv
XDIN1 vdd 0 smpl IN1 IN1B swdrv
XDIN2 vdd 0 smpl IN2 IN2B swdrv
XDIN3 vdd 0 smpl IN3 IN3B swdrv
XDAZ  vdd 0 smpl AZ  AZB  swdrv
XDRD1 vdd 0 smpl RD1 RD1B swdrv
XDRD0 vdd 0 cpal RD0 RD0B swdrv
XDWR1 vdd 0 cpal WR1 WR1B swdrv
XDRD3 vdd 0 cpbl RD3 RD3B swdrv
XDWR2 vdd 0 cpbl WR2 WR2B swdrv

* ---- DAC core with its buffer ----------------------------------------------------------------
* Lines that never switch here are tied to the rails, open.
XDAC vdd 0 vrefp vrefn rb bo bo ibuf
+ RD0 RD0B RD1 RD1B lo hi RD3 RD3B
+ lo hi WR1 WR1B WR2 WR2B lo hi
+ IN0 IN0B IN1 IN1B IN2 IN2B IN3 IN3B
+ lo hi lo hi lo hi lo hi lo hi lo hi
+ AZ AZB dac_core

.control
set num_threads=1
* 1 TOhm on every node gives the open DAC nodes a DC path for the operating point at t = 0
option rshunt=1e12
let tmax = tckv / 300
* A failed meas or let keeps its old value, so these start where the checks below fail.
let va2 = 1
let ka2 = 0
let vb2 = 1
let kb2 = 0
tran $&tmax $&tev 0 $&tmax

* copy A, F = C1
let t1a = tsv + tckv
let t2a = tbv - 1e-9
meas tran va1 find v(xdac.c1) at=$&t1a
meas tran va2 find v(xdac.c1) at=$&t2a
meas tran ka2 find v(xdac.c0) at=$&t2a

* copy B, F = C2
let t1b = tbv + tckv
let t2b = tev - 1e-9
meas tran vb1 find v(xdac.c2) at=$&t1b
meas tran vb2 find v(xdac.c2) at=$&t2b
meas tran kb2 find v(xdac.c3) at=$&t2b

* The run must reach its end, INIT its levels and each copy its level, within 20 mV.
let tend = 0
let tend = time[length(time) - 1]
if tend < tev * 0.999
  echo "copy: transient stopped early"
  quit 1
end
if abs(va2 - ka2) > 20e-3
  echo "copy: copy A did not reach its level"
  quit 1
end
if abs(ka2 - 0.45) > 20e-3
  echo "copy: C0 is not at VREFP after INIT"
  quit 1
end
if abs(kb2 - 0.15) > 20e-3
  echo "copy: C3 is not at VREFN after INIT"
  quit 1
end
if abs(vb2 - kb2) > 20e-3
  echo "copy: copy B did not reach its level"
  quit 1
end

let ea = abs(va1 - va2) / (0.3 / 1024)
let eb = abs(vb1 - vb2) / (0.3 / 1024)
echo "copy A (0.15 -> 0.45 V): F = $&va1 after one clock, $&va2 settled, K = $&ka2"
echo "copy B (0.45 -> 0.15 V): F = $&vb1 after one clock, $&vb2 settled, K = $&kb2"
let err = ea
if eb > ea
  let err = eb
end
echo "settle_err_lsb = $&err"
.endc
.end
