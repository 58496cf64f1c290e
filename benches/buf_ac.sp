* ============================================================================================
* buf_ac.sp: loop gain of the DAC buffer on its copy and share loads
* ============================================================================================
* pm_deg, gain_db and bw_mhz are the worst phase margin, DC loop gain and closed-loop -3 dB
* bandwidth over four cases: the copy load (C1 through its write switch) and the share load
* (C1 through S01, and the comparator's Cs through SEL), each with C0 read at 0.15 and 0.45 V.
* The loop is opened at dac_core's BOUT port, ahead of the FB switch, the shield and every load.
* Tian's two injections there (VINJ in series, IINJ into BO) give the loop gain
* T = (Tv Ti - 1) / (Tv + Ti + 2) for a loop broken at one node, whatever the impedances.
*
* The use state is reached by a transient: six clocks of sample phase from swdrv lines, then the
* case's switches for four clocks. Its end is then held for the AC runs. Each logic input keeps
* its last level, and the nodes that only hold charge are tied to their end values, through
* 1 MH where the node is in the loop's small-signal path and 10 kOhm elsewhere. The bias nodes
* and the buffer's bias and booster nodes are held through 1 MH, and the buffer's stage-1 output
* X through 1 GH. Without them Newton finds a latched state (OUT near VDD with the input
* cascodes off) or none.
*
* C_az floats through every copy and share, so the loop is run twice: with C_az floating (its
* DC level only, through 1 TH) and with C_az held. What the float costs, D = 1/T_float - 1/T_held,
* is read over the band of a hold, from 1/(2 pi 32 tck) up a decade; below it the auto-zero
* switch's leakage acts, which a hold is too short to see. gain_db is -20 log10(1/|T_held| at
* 10 Hz + the largest |D| in that band), gain_held_db the first term alone, caz_err_ppm the
* second. Phase margin and bandwidth come from the floating runs.

.param tck = {62.5n + (1 - fast) * 562.5n}
.param ts  = {6 * tck}
.param e   = 1n
.param lev = 0.45
.param cpy = 1
.csparam tckv = {tck}

.include "$ROOT/cells/bias.spice"
.include "$ROOT/cells/swdrv.spice"
.include "$ROOT/cells/buffer.spice"
.include "$ROOT/cells/bsw.spice"
.include "$ROOT/cells/dac_core.spice"
.include "$ROOT/cells/comparator.spice"

* ---- supply, references, bias ----------------------------------------------------------------
VDD  vdd0 0 {vdd}
RDD  vdd0 vdd 1
* C0's level comes in through VREFP
VRP  vrp0 0 {lev}
RRP  vrp0 vrefp 100
VRN  vrn0 0 0.15
RRN  vrn0 vrefn 100
VVIN vin0 0 0.3
RVIN vin0 vin 1k
VFQ  fql  0 {fast * vdd}
XDFQ vdd 0 fql fq fqb swdrv
XBIAS vdd 0 fq ibuf icmp bias

* ---- logic lines, 1 ns edges -----------------------------------------------------------------
* Every switch is open at t = 0, so the bootstraps charge before the sample phase closes them.
* The top-plate reset opens half a clock before the rest of the sample phase.
VSMP smpl 0 dc 0 pwl(0 0 2n 0 {2n + e} {vdd} {ts} {vdd} {ts + e} 0)
VRST rstl 0 dc 0 pwl(0 0 2n 0 {2n + e} {vdd} {ts - tck / 2} {vdd} {ts - tck / 2 + e} 0)
VUSE usel 0 dc 0 pwl(0 0 {ts} 0 {ts + e} {vdd})
VCPY cpyl 0 dc 0 pwl(0 0 {ts} 0 {ts + e} {vdd * cpy})
VSHR shrl 0 dc 0 pwl(0 0 {ts} 0 {ts + e} {vdd * (1 - cpy)})
VLO  lo   0 0
VHI  hi   0 {vdd}

* ---- switch drivers --------------------------------------------------------------------------
XDIN0 vdd 0 smpl IN0 IN0B swdrv
XDIN1 vdd 0 smpl IN1 IN1B swdrv
XDIN2 vdd 0 smpl IN2 IN2B swdrv
XDIN3 vdd 0 smpl IN3 IN3B swdrv
XDAZ  vdd 0 smpl AZ  AZB  swdrv
XDRD1 vdd 0 smpl RD1 RD1B swdrv
XDSMP vdd 0 smpl SMP SMPB swdrv
XDRST vdd 0 rstl RST RSTB swdrv
XDRD0 vdd 0 usel RD0 RD0B swdrv
XDWR1 vdd 0 cpyl WR1 WR1B swdrv
XDS01 vdd 0 shrl S01 S01B swdrv
XDSEL vdd 0 shrl SEL SELB swdrv

* ---- DAC core, loop opened at BOUT -----------------------------------------------------------
XDAC vdd 0 vrefp vrefn rb bo outa ibuf
+ RD0 RD0B RD1 RD1B lo hi lo hi
+ lo hi WR1 WR1B lo hi lo hi
+ IN0 IN0B IN1 IN1B IN2 IN2B IN3 IN3B
+ S01 S01B lo hi lo hi lo hi lo hi lo hi
+ AZ AZB dac_core
VINJ bo outa dc 0 ac 0
IINJ 0 bo dc 0 ac 0
* closed-loop excitation: a current into C0, read as V(BO) / V(C0)
IEXC 0 xdac.c0 dc 0 ac 0

* ---- comparator: share load, and the bias's second load --------------------------------------
XCMP vdd 0 icmp vin bo vrefn SMP SMPB SEL SELB RST RSTB lo cd cdb comparator

* ---- holds, open during the transient ---------------------------------------------------------
RK1 xdac.c0 kl1 1e15
LK1 kl1 k1 1e6
VK1 k1 0 0
RK2 xdac.c1 kl2 1e15
LK2 kl2 k2 1e6
VK2 k2 0 0
RK3 xdac.c2 k3 1e15
VK3 k3 0 0
RK4 xdac.c3 k4 1e15
VK4 k4 0 0
RK5 xdac.xbuf.caz kl5 1e15
LK5 kl5 k5 1e-9
VK5 k5 0 0
RK5H xdac.xbuf.caz k5h 1e15
VK5H k5h 0 0
RK6 xdac.xrd0.g k6 1e15
VK6 k6 0 0
RK7 xdac.xwr1.g k7 1e15
VK7 k7 0 0
RK8 xdac.xs01.g k8 1e15
VK8 k8 0 0
RK9 xdac.xfb.g k9 1e15
VK9 k9 0 0
RK10 xcmp.xp kl10 1e15
LK10 kl10 k10 1e6
VK10 k10 0 0
RK11 xcmp.xm k11 1e15
VK11 k11 0 0
RK12 xcmp.lp k12 1e15
VK12 k12 0 0
RK13 xcmp.lm k13 1e15
VK13 k13 0 0
RK14 xcmp.bp kl14 1e15
LK14 kl14 k14 1e6
VK14 k14 0 0
RK15 cd k15 1e15
VK15 k15 0 0
RK16 cdb k16 1e15
VK16 k16 0 0
RK17 xbias.ng kl17 1e15
LK17 kl17 k17 1e6
VK17 k17 0 0
RK18 xbias.nx kl18 1e15
LK18 kl18 k18 1e6
VK18 k18 0 0
RK19 xbias.nd kl19 1e15
LK19 kl19 k19 1e6
VK19 k19 0 0
RK20 xbias.np kl20 1e15
LK20 kl20 k20 1e6
VK20 k20 0 0
RK21 xbias.nsum kl21 1e15
LK21 kl21 k21 1e6
VK21 k21 0 0
RK22 ibuf kl22 1e15
LK22 kl22 k22 1e6
VK22 k22 0 0
RK23 xdac.xbuf.nb kl23 1e15
LK23 kl23 k23 1e6
VK23 k23 0 0
RK24 xdac.xbuf.dh kl24 1e15
LK24 kl24 k24 1e6
VK24 k24 0 0
RK25 xdac.xbuf.gx kl25 1e15
LK25 kl25 k25 1e6
VK25 k25 0 0
RK26 xdac.xbuf.gd kl26 1e15
LK26 kl26 k26 1e6
VK26 k26 0 0
RK27 xdac.xbuf.x kl27 1e15
LK27 kl27 k27 1e9
VK27 k27 0 0

.control
set num_threads=1
* results are kept in variables, because each AC run opens a new plot
set pm_min = 1e9
set gain_min = 1e9
set gheld_min = 1e9
set caz_max = 0
set bw_min = 1e9
set ncase = 0
foreach cp 1 0
  foreach lv 0.15 0.45
    alterparam cpy = $cp
    alterparam lev = $lv
    reset
    * 1 TOhm on every node gives the open DAC nodes a DC path for the operating point at t = 0
    option rshunt=1e12
    let tstop = 10 * tckv
    let tmax = tstop / 1800
    tran $&tmax $&tstop 0 $&tmax
    * a failed let keeps its old value, so tend starts where the check fails
    let tend = 0
    let tend = time[length(time) - 1]
    let nend = length(time) - 1
    if tend < tstop * 0.999
      echo "buf_ac: transient stopped early (cpy = $cp, lev = $lv)"
      quit 1
    end

    * logic inputs keep their last levels
    let kv = v(smpl)[nend]
    alter @vsmp[dc] = kv
    let kv = v(rstl)[nend]
    alter @vrst[dc] = kv
    let kv = v(usel)[nend]
    alter @vuse[dc] = kv
    let kv = v(cpyl)[nend]
    alter @vcpy[dc] = kv
    let kv = v(shrl)[nend]
    alter @vshr[dc] = kv

    * held nodes (BP only in the copy case, since SEL puts it on BO in the share case)
    let kv = v(xdac.c0)[nend]
    alter @vk1[dc] = kv
    alter @rk1[resistance] = 1e-3
    let kv = v(xdac.c1)[nend]
    alter @vk2[dc] = kv
    alter @rk2[resistance] = 1e-3
    let kv = v(xdac.c2)[nend]
    alter @vk3[dc] = kv
    alter @rk3[resistance] = 1e4
    let kv = v(xdac.c3)[nend]
    alter @vk4[dc] = kv
    alter @rk4[resistance] = 1e4
    let kv = v(xdac.xbuf.caz)[nend]
    alter @vk5[dc] = kv
    alter @rk5[resistance] = 1e-3
    alter @vk5h[dc] = kv
    * 1 TH only after the transient, whose first operating point it stops at ss_cold
    alter @lk5[inductance] = 1e12
    let kv = v(xdac.xrd0.g)[nend]
    alter @vk6[dc] = kv
    alter @rk6[resistance] = 1e4
    let kv = v(xdac.xwr1.g)[nend]
    alter @vk7[dc] = kv
    alter @rk7[resistance] = 1e4
    let kv = v(xdac.xs01.g)[nend]
    alter @vk8[dc] = kv
    alter @rk8[resistance] = 1e4
    let kv = v(xdac.xfb.g)[nend]
    alter @vk9[dc] = kv
    alter @rk9[resistance] = 1e4
    let kv = v(xcmp.xp)[nend]
    alter @vk10[dc] = kv
    alter @rk10[resistance] = 1e-3
    let kv = v(xcmp.xm)[nend]
    alter @vk11[dc] = kv
    alter @rk11[resistance] = 1e4
    let kv = v(xcmp.lp)[nend]
    alter @vk12[dc] = kv
    alter @rk12[resistance] = 1e4
    let kv = v(xcmp.lm)[nend]
    alter @vk13[dc] = kv
    alter @rk13[resistance] = 1e4
    let kv = v(xcmp.bp)[nend]
    alter @vk14[dc] = kv
    if $cp = 1
      alter @rk14[resistance] = 1e-3
    end
    let kv = v(cd)[nend]
    alter @vk15[dc] = kv
    alter @rk15[resistance] = 1e4
    let kv = v(cdb)[nend]
    alter @vk16[dc] = kv
    alter @rk16[resistance] = 1e4
    let kv = v(xbias.ng)[nend]
    alter @vk17[dc] = kv
    alter @rk17[resistance] = 1e-3
    let kv = v(xbias.nx)[nend]
    alter @vk18[dc] = kv
    alter @rk18[resistance] = 1e-3
    let kv = v(xbias.nd)[nend]
    alter @vk19[dc] = kv
    alter @rk19[resistance] = 1e-3
    let kv = v(xbias.np)[nend]
    alter @vk20[dc] = kv
    alter @rk20[resistance] = 1e-3
    let kv = v(xbias.nsum)[nend]
    alter @vk21[dc] = kv
    alter @rk21[resistance] = 1e-3
    let kv = v(ibuf)[nend]
    alter @vk22[dc] = kv
    alter @rk22[resistance] = 1e-3
    let kv = v(xdac.xbuf.nb)[nend]
    alter @vk23[dc] = kv
    alter @rk23[resistance] = 1e-3
    let kv = v(xdac.xbuf.dh)[nend]
    alter @vk24[dc] = kv
    alter @rk24[resistance] = 1e-3
    let kv = v(xdac.xbuf.gx)[nend]
    alter @vk25[dc] = kv
    alter @rk25[resistance] = 1e-3
    let kv = v(xdac.xbuf.gd)[nend]
    alter @vk26[dc] = kv
    alter @rk26[resistance] = 1e-3
    let kv = v(xdac.xbuf.x)[nend]
    alter @vk27[dc] = kv
    alter @rk27[resistance] = 1e-3

    * BO must have settled on RB
    let vbo_end = v(bo)[nend]
    let vrb_end = v(rb)[nend]
    if abs(vbo_end - vrb_end) > 5e-3
      echo "buf_ac: BO did not settle on RB (cpy = $cp, lev = $lv)"
      quit 1
    end

    * a 1 GOhm shunt on every node, AC runs only, helps Newton to the held state
    option rshunt=1e9

    * runs 1 and 2: voltage, then current injection, C_az held
    alter @rk5h[resistance] = 1e-3
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    alter @iexc[acmag] = 0
    ac dec 10 10 2e9
    let tv = -v(outa) / v(bo)
    set pv = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 10 10 2e9
    let ti = i(vinj) / (1 - i(vinj))
    let tvv = {$pv}.tv
    let th = (tvv * ti - 1) / (tvv + ti + 2)
    set ph = $curplot
    * runs 3 and 4: the same with C_az floating
    alter @rk5h[resistance] = 1e15
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 10 10 2e9
    let tv = -v(outa) / v(bo)
    set pv = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 10 10 2e9
    let ti = i(vinj) / (1 - i(vinj))
    let tvv = {$pv}.tv
    let tl = (tvv * ti - 1) / (tvv + ti + 2)
    let thh = {$ph}.th
    let tmag = mag(tl)
    let tph = 180 / pi * cph(tl)
    let np = length(frequency)
    let f = real(frequency)

    * C_az's float over the hold band, and the gain
    let dl = mag(1 / tl - 1 / thh)
    let fhold = 1 / (2 * pi * 32 * tckv)
    let dmax = -1
    let k = 0
    while k < np
      if f[k] >= fhold
        if f[k] <= 10 * fhold
          if dl[k] > dmax
            let dmax = dl[k]
          end
        end
      end
      let k = k + 1
    end
    if dmax < 0
      echo "buf_ac: no point in the hold band (cpy = $cp, lev = $lv)"
      quit 1
    end
    let h0 = mag(thh[0])
    let gh = 20 * log10(h0)
    let g0 = -20 * log10(1 / h0 + dmax)
    let ez = dmax * 1e6
    * unity-gain crossing: first point where |T| falls below 1, interpolated in log f
    let k = 0
    let kx = -1
    while k < np - 1
      if tmag[k] >= 1
        if tmag[k + 1] < 1
          if kx < 0
            let kx = k
          end
        end
      end
      let k = k + 1
    end
    if kx < 0
      echo "buf_ac: no unity-gain crossing (cpy = $cp, lev = $lv)"
      quit 1
    end
    let a = log10(tmag[kx])
    let b = log10(tmag[kx + 1])
    let w = a / (a - b)
    let fu = 10 ^ (log10(f[kx]) + w * (log10(f[kx + 1]) - log10(f[kx])))
    let phu = tph[kx] + w * (tph[kx + 1] - tph[kx])
    let pm = 180 + phu
    set pmv = $&pm
    set g0v = $&g0
    set ghv = $&gh
    set ezv = $&ez
    set fuv = $&fu
    * run 5: closed-loop response, C0 to BO, C_az floating
    alter @iinj[acmag] = 0
    alter @iexc[acmag] = 1
    ac dec 10 1e4 2e9
    let hm = mag(v(bo) / v(xdac.c0))
    let nh = length(frequency)
    let fh = real(frequency)
    let href = hm[0]
    let k = 0
    let kb = -1
    while k < nh - 1
      if hm[k] >= href / sqrt(2)
        if hm[k + 1] < href / sqrt(2)
          if kb < 0
            let kb = k
          end
        end
      end
      let k = k + 1
    end
    if kb < 0
      echo "buf_ac: no -3 dB point (cpy = $cp, lev = $lv)"
      quit 1
    end
    let lim = href / sqrt(2)
    let w = (hm[kb] - lim) / (hm[kb] - hm[kb + 1])
    let bw = fh[kb] + w * (fh[kb + 1] - fh[kb])
    set bwv = $&bw
    echo "case cpy=$cp lev=$lv: fu_hz $fuv pm_deg $pmv gain_db $g0v gain_held_db $ghv caz_err_ppm $ezv bw_hz $bwv"
    let x = $pmv
    if x < $pm_min
      set pm_min = $pmv
    end
    let x = $g0v
    if x < $gain_min
      set gain_min = $g0v
    end
    let x = $ghv
    if x < $gheld_min
      set gheld_min = $ghv
    end
    let x = $ezv
    if x > $caz_max
      set caz_max = $ezv
    end
    let x = $bwv
    if x < $bw_min
      set bw_min = $bwv
    end
    let x = $ncase + 1
    set ncase = $&x
  end
end
let x = $ncase
if x <> 4
  echo "buf_ac: only $ncase of 4 cases ran"
  quit 1
end
let bw_mhz = $bw_min / 1e6
echo "pm_deg = $pm_min"
echo "gain_db = $gain_min"
echo "gain_held_db = $gheld_min"
echo "caz_err_ppm = $caz_max"
echo "bw_mhz = $&bw_mhz"
.endc
.end
