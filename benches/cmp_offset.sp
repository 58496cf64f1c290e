cmp_offset: comparator residual input offset after output offset storage, one mismatch sample
* One run is one mismatch draw. The comparator goes through the conversion's own order of phases:
* sample two clocks (top plates reset until the middle of the second), then for each bit a copy
* clock with Cs open, a share clock with Cs on VDAC from its falling edge (SEL), and a compare
* clock with LAT high in its second half. D of the last bit is read before the next rising edge
* and again after LAT has fallen (it must hold). A bisection on the last bit's VDAC, one such
* transient a step, finds the trip point: 6 steps over +-1.5 mV (47 uV) around VIN = 0.30 V after
* one bit (path = 0), or 8 steps over +-5 mV (39 uV) after the nine bits before it on the code
* path of VIN = 0.441 V (path = 1, the bench cmp_path, which writes VDAC's path into VPATH). The
* step is T/150: at ss_cold, fast mode, nominal devices, the trip point was -0.070 mV at T/150
* and at T/300.
* Before the sample, a quarter clock with SMP and SEL open stands for the end of the previous
* conversion: the bootstrapped switches start open, from a defined state.
* Prints vos_mv = VIN - VDAC at the trip point, in mV, and idd_ua, the comparator's mean supply
* current over a conversion: the charge drawn from its own supply over the sample window (the
* sample clocks and the first quarter of the copy clock) plus ten times that over one bit (copy,
* share and compare, from a quarter clock into copy to a quarter clock after compare), divided by
* the same length of time (2.25 + 30 clocks).
*
* Expects from the sign-off header: .param vdd, .param fast, the models and the comparator cell.

* path = 1 is set by benches/cmp_path.py
.param path = 0
.param tclk = {fast ? 62.5n : 625n}
.param nbits = {path > 0.5 ? 10 : 1}
.param vin_dc = {path > 0.5 ? 0.441 : 0.30}
.param tpre = {0.25*tclk}
.param tr = 1n
.csparam tclk = {tclk}
.csparam tpre = {tpre}
.csparam vsup = {vdd}
.csparam vin_dc = {vin_dc}
.csparam nbits = {nbits}
.csparam span_v = {path > 0.5 ? 5m : 1.5m}
.csparam nbisect = {path > 0.5 ? 8 : 6}

* supplies: VDDC feeds the comparator alone, so its current is the comparator's; VDD feeds the
* bias cell and the loads
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
* the bias cell's ICMP pin sinks the comparator's bias current, following mode and corner; FAST_Q
* from a logic source through 500 Ohm; IBUF loaded by a PMOS diode like the buffer's
VFQ fqs 0 {fast ? vdd : 0}
RFQ fqs fq 500
XBIAS vdd 0 fq ibuf ib bias
XLIB ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* analog sources, each through a real source impedance
VIN vins 0 {vin_dc}
RIN vins vin 1k
VCMS vcms 0 0.15
RCM vcms vcm 100
* VDACS is the last bit's trial level; VPATH adds the earlier levels of BO on the code path
VDACS vdacs 0 dc 0.30
VPATH vdacp vdacs 0
RDAC vdacp vdac 100

* control lines from the bench, 1 ns edges, 500 Ohm drive; X high closes, XB its complement.
* Times count from t0 = tpre, the start of the sample.
* RST: high from the start, opens at t0 + 1.5 T (the falling clock edge of the second sample clock)
VRST  rsts  0 pwl(0 {vdd} {tpre+1.5*tclk} {vdd} {tpre+1.5*tclk+tr} 0)
VRSTB rstbs 0 pwl(0 0 {tpre+1.5*tclk} 0 {tpre+1.5*tclk+tr} {vdd})
* SMP: closes 1 ns after t0 (break-before-make), opens at t0 + 2 T
VSMP  smps  0 pwl(0 0 {tpre+tr} 0 {tpre+2*tr} {vdd} {tpre+2*tclk} {vdd} {tpre+2*tclk+tr} 0)
VSMPB smpbs 0 pwl(0 {vdd} {tpre+tr} {vdd} {tpre+2*tr} 0 {tpre+2*tclk} 0 {tpre+2*tclk+tr} {vdd})
* SEL: from the falling edge of the share clock (t0 + 3.5 T) to the end of compare, each bit
VSEL  sels  0 pulse(0 {vdd} {tpre+3.5*tclk} {tr} {tr} {1.5*tclk-tr} {3*tclk})
VSELB selbs 0 pulse({vdd} 0 {tpre+3.5*tclk} {tr} {tr} {1.5*tclk-tr} {3*tclk})
* LAT: second half of each compare clock
VLAT  lats  0 pulse(0 {vdd} {tpre+4.5*tclk} {tr} {tr} {0.5*tclk-tr} {3*tclk})
RRST  rsts  rst  500
RRSTB rstbs rstb 500
RSMP  smps  smp  500
RSMPB smpbs smpb 500
RSEL  sels  sel  500
RSELB selbs selb 500
RLAT  lats  lat  500

XDUT vddc 0 ib vin vdac vcm smp smpb sel selb rst rstb lat d db comparator

* D and DB each loaded by a kit-size inverter's gate (sg13g2_inv_1 devices)
XLDN dl d 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XLDP dl d vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XLBN dbl db 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XLBP dbl db vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u

* the SR latch starts from a defined state
.ic v(d)=0 v(db)={vdd}

.control
set num_threads=1
save v(d) v(db) i(vddc)
* every vector of the search lives in the const plot; each transient's plot is destroyed after
* its reads, so a failed read can't leave an old value behind
let tc = tclk
let vdd_ = vsup
let vin0 = vin_dc
let tstep = tc/150
let t0 = tpre
let t_end = t0 + (2 + 3*nbits)*tc
let tstop = t_end + 0.25*tc
* D is read 2 ns before the rising edge that ends the last compare, and a quarter clock after
* LAT fell
let t_rd = t_end - 2n
let t_hold = tstop - 1n
* supply-current windows (see the head): sample t0 .. t0 + 2.25 T, one bit t0 + 2.25 T .. tstop
let n_s0 = floor(t0/tstep + 0.5)
let n_s1 = floor((t0 + 2.25*tc)/tstep + 0.5)
let n_b1 = floor((t0 + 5.25*tc)/tstep + 0.5) - 1
let idd = -1
let span = span_v
let ok = 1
let nstep = nbisect
let lo = vin0 - span
let hi = vin0 + span
let x = lo
let kk = 0
* kk = 0 and 1 are the end checks (D must be 1 at VIN - span and 0 at VIN + span), then the
* bisection
while kk < nstep + 2
  if kk = 0
    let x = lo
  end
  if kk = 1
    let x = hi
  end
  if kk > 1
    let x = (lo + hi)/2
  end
  alter vdacs dc = x
  set s_rd = "nan"
  set s_hold = "nan"
  set s_db = "nan"
  set s_is = "nan"
  set s_ib = "nan"
  tran $&tstep $&tstop 0 $&tstep
  linearize v(d) v(db) i(vddc)
  let n_rd = floor(t_rd/tstep + 0.5)
  let n_hold = floor(t_hold/tstep + 0.5)
  let d_rd = v(d)[n_rd]
  let d_hold = v(d)[n_hold]
  let db_rd = v(db)[n_rd]
  set s_rd = "$&d_rd"
  set s_hold = "$&d_hold"
  set s_db = "$&db_rd"
  let i_s = -mean(i(vddc)[n_s0,n_s1 - 1])
  let i_b = -mean(i(vddc)[n_s1,n_b1])
  set s_is = "$&i_s"
  set s_ib = "$&i_b"
  setplot const
  destroy all
  let drd = $s_rd
  let dhold = $s_hold
  let dbrd = $s_db
  if kk = 0
    let is_w = $s_is
    let ib_w = $s_ib
    let idd = (is_w*2.25 + 10*3*ib_w)/(2.25 + 30)*1e6
  end
  let dec = 0
  if drd > 0.8*vdd_
    let dec = 1
  end
  if drd > 0.2*vdd_ and drd < 0.8*vdd_
    echo "error: D not at a logic level at VDAC = $&x"
    let ok = 0
  end
  if abs(dhold - drd) > 0.2*vdd_
    echo "error: D moved when LAT fell at VDAC = $&x"
    let ok = 0
  end
  if abs(dbrd - (vdd_ - drd)) > 0.2*vdd_
    echo "error: DB is not the complement of D at VDAC = $&x"
    let ok = 0
  end
  if kk = 0 and dec = 0
    echo "error: D = 0 with VIN a span above VDAC"
    let ok = 0
  end
  if kk = 1 and dec = 1
    echo "error: D = 1 with VIN a span below VDAC"
    let ok = 0
  end
  if kk > 1
    if dec = 1
      let lo = x
    else
      let hi = x
    end
  end
  echo "step $&kk: VDAC = $&x D = $&drd"
  let kk = kk + 1
end
if ok = 1
  let vos = (vin0 - (lo + hi)/2)*1000
  echo "vos_mv = $&vos"
  if idd > 0
    echo "idd_ua = $&idd"
  else
    echo "error: no supply current read"
  end
else
  echo "error: no valid trip point"
end
.endc

.end
