* ============================================================================================
* copy_offset.sp: settled copy error over the read range
* ============================================================================================
* err_max_lsb and err_min_lsb are the extremes of V(F) - V(K) over copies at K = 0.15, 0.25, 0.35
* and 0.45 V, with the buffer nulled at VREFN only. Each level is one transient: six clocks of
* sample phase (INIT with VREFP set to the level, RB on C1, auto-zero), then the copy C0 -> C1
* for six clocks. Both capacitors are read with the switches still closed, so the figure holds
* offset and gain error but not the write switch's opening charge.

.param lev  = 0.25
* fast mode unless a row sets it
.param fast = 1
.param tck  = {62.5n + (1 - fast) * 562.5n}
.param ts   = {6 * tck}
.param te   = {12 * tck}
.param e    = 1n
.csparam tckv = {tck}
.csparam tev  = {te}

.include "$ROOT/cells/bias.spice"
.include "$ROOT/cells/swdrv.spice"
.include "$ROOT/cells/buffer.spice"
.include "$ROOT/cells/bsw.spice"
.include "$ROOT/cells/dac_core.spice"

* ---- supply, references, bias ----------------------------------------------------------------
VDD  vdd0 0 {vdd}
RDD  vdd0 vdd 1
VRP  vrp0 0 {lev}
RRP  vrp0 vrefp 100
VRN  vrn0 0 0.15
RRN  vrn0 vrefn 100
VFQ  fql  0 {fast * vdd}
XDFQ vdd 0 fql fq fqb swdrv
XBIAS vdd 0 fq ibuf icmp bias
XLC  icmp icmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- logic lines and switch drivers ----------------------------------------------------------
* The sample phase's switches are closed from t = 0. With every switch open there, the operating
* point failed for 11 of 30 mismatch samples at ss_cold (floating DAC and bootstrap nodes). The
* figure is F - K, which a sample level a few LSB off does not move.
VSMP smpl 0 pwl(0 {vdd} {ts} {vdd} {ts + e} 0)
VCP  cpl  0 pwl(0 0 {ts} 0 {ts + e} {vdd})
VLO  lo   0 0
VHI  hi   0 {vdd}
XDIN0 vdd 0 smpl IN0 IN0B swdrv
XDIN1 vdd 0 smpl IN1 IN1B swdrv
XDIN2 vdd 0 smpl IN2 IN2B swdrv
XDIN3 vdd 0 smpl IN3 IN3B swdrv
XDAZ  vdd 0 smpl AZ  AZB  swdrv
XDRD1 vdd 0 smpl RD1 RD1B swdrv
XDRD0 vdd 0 cpl  RD0 RD0B swdrv
XDWR1 vdd 0 cpl  WR1 WR1B swdrv

* ---- DAC core with its buffer ----------------------------------------------------------------
XDAC vdd 0 vrefp vrefn rb bo bo ibuf
+ RD0 RD0B RD1 RD1B lo hi lo hi
+ lo hi WR1 WR1B lo hi lo hi
+ IN0 IN0B IN1 IN1B IN2 IN2B IN3 IN3B
+ lo hi lo hi lo hi lo hi lo hi lo hi
+ AZ AZB dac_core

* a first guess for C_az and the auto-zero switches' middle node at the auto-zero level: without
* it the operating point at 0.45 V failed at ss_cold in low-power mode
.nodeset v(xdac.xbuf.caz)=0.15 v(xdac.xbuf.azm)=0.15

.control
set num_threads=1
* 1 TOhm on every node gives the open DAC nodes a DC path for the operating point at t = 0
option rshunt=1e12
set emax = -1e9
set emin = 1e9
set nlev = 0
foreach lv 0.15 0.25 0.35 0.45
  alterparam lev = $lv
  reset
  * settled values only: a coarser step than the settling benches
  let tmax = tckv / 100
  * A failed let keeps its old value, so these start where the checks below fail.
  let tend = 0
  let vk = 0
  let vf = 0
  tran $&tmax $&tev 0 $&tmax
  let nend = length(time) - 1
  let tend = time[nend]
  * the run must have reached its end, and K must sit near its level
  if tend < tev * 0.999
    echo "copy_offset: transient stopped early at level $lv"
    quit 1
  end
  let vf = v(xdac.c1)[nend - 1]
  let vk = v(xdac.c0)[nend - 1]
  if abs(vk - $lv) > 20e-3
    echo "copy_offset: K is not at level $lv"
    quit 1
  end
  let e = (vf - vk) / (0.3 / 1024)
  echo "level $lv: K = $&vk, F = $&vf, error $&e LSB"
  let x = $emax
  if e > x
    set emax = $&e
  end
  let x = $emin
  if e < x
    set emin = $&e
  end
  let x = $nlev + 1
  set nlev = $&x
end
let x = $nlev
if x <> 4
  echo "copy_offset: only $nlev of 4 levels ran"
  quit 1
end
echo "err_max_lsb = $emax"
echo "err_min_lsb = $emin"
.endc
.end
