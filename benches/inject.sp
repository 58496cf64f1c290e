* ------------------------------------------------------------------------------------------------
* inject.sp: per-event charge, read disturb and droop of the DAC
* ------------------------------------------------------------------------------------------------

.param tclk  = {fast > 0.5 ? 62.5n : 625n}
.param t0    = {8*tclk}
.param e     = 0.2n
.param steps = {fast > 0.5 ? 300 : 100}

* ---- supplies, references, bias ----------------------------------------------------------------
VDD vdd 0 {vdd}
VRP vrps 0 0.45
RRP vrps vrefp 100
VRN vrns 0 0.15
RRN vrns vrefn 100
VIN vins 0 0.3
RIN vins vin 1k
XBIAS vdd 0 fq ibuf icmp bias
VFQ fql 0 {fast*vdd}
XDFQ vdd 0 fql fq fqb swdrv

* ---- logic pulses, high from clock a to clock b --------------------------------------------------
* Clock c starts at t0 + c tclk. Each event is followed by a clock of rest, so it is measured alone.
* Every read comes with a write or a share, as in a conversion.
*   c = -8..-5  a previous sample phase, closed from t = 0, so that the operating point is defined
*   c = -4..-2  copies that leave C0, C2 at VREFN and C1, C3 at VREFP, a full scale away from INIT
*   c = -1      hold, every switch open
*   c = 0, 1    sample: INIT (C0, C2 to VREFP; C1, C3 to VREFN), RD1, AZ, SMP, RST
*   c = 2       copy at VREFN: read C1, write C3
*   c = 4, 5    share at VREFN: S13, read C1 (W)
*   c = 7       copy at VREFP: read C0 across the 0.3 V step on RB, write C3
*   c = 9, 10   share at VREFP: S03, read C0 (W)
*   c = 12      copy at VREFP: read C2 with RB already there, write C3
*   c = 14      copy at VREFN: read C1 across the 0.3 V step on RB, write C3
*   c = 16      copy at VREFN: read C1 with RB already there, write C3
*   c = 18..48  hold, every switch open
.param ta = {t0}
.param tp = {t0-8*tclk}
VIN0 in0l 0 pwl(0 {vdd} {tp+4*tclk} {vdd} {tp+4*tclk+e} 0
+ {ta} 0 {ta+e} {vdd} {ta+2*tclk} {vdd} {ta+2*tclk+e} 0)
VIN1 in1l 0 pwl(0 {vdd} {tp+4*tclk} {vdd} {tp+4*tclk+e} 0
+ {ta} 0 {ta+e} {vdd} {ta+2*tclk} {vdd} {ta+2*tclk+e} 0)
VIN2 in2l 0 pwl(0 {vdd} {tp+4*tclk} {vdd} {tp+4*tclk+e} 0
+ {ta} 0 {ta+e} {vdd} {ta+2*tclk} {vdd} {ta+2*tclk+e} 0)
VIN3 in3l 0 pwl(0 {vdd} {tp+4*tclk} {vdd} {tp+4*tclk+e} 0
+ {ta} 0 {ta+e} {vdd} {ta+2*tclk} {vdd} {ta+2*tclk+e} 0)
VAZ  azl  0 pwl(0 {vdd} {tp+4*tclk} {vdd} {tp+4*tclk+e} 0
+ {ta} 0 {ta+e} {vdd} {ta+2*tclk} {vdd} {ta+2*tclk+e} 0)
VSMP smpl 0 pwl(0 {vdd} {tp+4*tclk} {vdd} {tp+4*tclk+e} 0
+ {ta} 0 {ta+e} {vdd} {ta+2*tclk} {vdd} {ta+2*tclk+e} 0)
VRST rstl 0 pwl(0 {vdd} {tp+4*tclk} {vdd} {tp+4*tclk+e} 0
+ {ta} 0 {ta+e} {vdd} {ta+2*tclk} {vdd} {ta+2*tclk+e} 0)
VRD1 rd1l 0 pwl(0 {vdd} {tp+5*tclk} {vdd} {tp+5*tclk+e} 0
+ {ta} 0 {ta+e} {vdd} {ta+3*tclk} {vdd} {ta+3*tclk+e} 0
+ {ta+4*tclk} 0 {ta+4*tclk+e} {vdd} {ta+6*tclk} {vdd} {ta+6*tclk+e} 0
+ {ta+14*tclk} 0 {ta+14*tclk+e} {vdd} {ta+15*tclk} {vdd} {ta+15*tclk+e} 0
+ {ta+16*tclk} 0 {ta+16*tclk+e} {vdd} {ta+17*tclk} {vdd} {ta+17*tclk+e} 0)
VWR0 wr0l 0 pwl(0 0 {tp+4*tclk} 0 {tp+4*tclk+e} {vdd} {tp+5*tclk} {vdd} {tp+5*tclk+e} 0)
VRD2 rd2l 0 pwl(0 0 {tp+5*tclk} 0 {tp+5*tclk+e} {vdd} {tp+6*tclk} {vdd} {tp+6*tclk+e} 0
+ {ta+12*tclk} 0 {ta+12*tclk+e} {vdd} {ta+13*tclk} {vdd} {ta+13*tclk+e} 0)
VWR1 wr1l 0 pwl(0 0 {tp+5*tclk} 0 {tp+5*tclk+e} {vdd} {tp+6*tclk} {vdd} {tp+6*tclk+e} 0)
VWR3 wr3l 0 pwl(0 0 {tp+5*tclk} 0 {tp+5*tclk+e} {vdd} {tp+6*tclk} {vdd} {tp+6*tclk+e} 0
+ {ta+2*tclk} 0 {ta+2*tclk+e} {vdd} {ta+3*tclk} {vdd} {ta+3*tclk+e} 0
+ {ta+7*tclk} 0 {ta+7*tclk+e} {vdd} {ta+8*tclk} {vdd} {ta+8*tclk+e} 0
+ {ta+12*tclk} 0 {ta+12*tclk+e} {vdd} {ta+13*tclk} {vdd} {ta+13*tclk+e} 0
+ {ta+14*tclk} 0 {ta+14*tclk+e} {vdd} {ta+15*tclk} {vdd} {ta+15*tclk+e} 0
+ {ta+16*tclk} 0 {ta+16*tclk+e} {vdd} {ta+17*tclk} {vdd} {ta+17*tclk+e} 0)
VRD0 rd0l 0 pwl(0 0 {tp+6*tclk} 0 {tp+6*tclk+e} {vdd} {tp+7*tclk} {vdd} {tp+7*tclk+e} 0
+ {ta+7*tclk} 0 {ta+7*tclk+e} {vdd} {ta+8*tclk} {vdd} {ta+8*tclk+e} 0
+ {ta+9*tclk} 0 {ta+9*tclk+e} {vdd} {ta+11*tclk} {vdd} {ta+11*tclk+e} 0)
VWR2 wr2l 0 pwl(0 0 {tp+6*tclk} 0 {tp+6*tclk+e} {vdd} {tp+7*tclk} {vdd} {tp+7*tclk+e} 0)
VS13 s13l 0 pwl(0 0 {ta+4*tclk} 0 {ta+4*tclk+e} {vdd} {ta+6*tclk} {vdd} {ta+6*tclk+e} 0)
VS03 s03l 0 pwl(0 0 {ta+9*tclk} 0 {ta+9*tclk+e} {vdd} {ta+11*tclk} {vdd} {ta+11*tclk+e} 0)
VSEL sell 0 pwl(0 0 {ta+4*tclk} 0 {ta+4*tclk+e} {vdd} {ta+6*tclk} {vdd} {ta+6*tclk+e} 0
+ {ta+9*tclk} 0 {ta+9*tclk+e} {vdd} {ta+11*tclk} {vdd} {ta+11*tclk+e} 0)
VLAT latl 0 pwl(0 0 {ta+5.5*tclk} 0 {ta+5.5*tclk+e} {vdd} {ta+6*tclk} {vdd} {ta+6*tclk+e} 0
+ {ta+10.5*tclk} 0 {ta+10.5*tclk+e} {vdd} {ta+11*tclk} {vdd} {ta+11*tclk+e} 0)
VLO lo 0 0

* ---- switch driver lines -------------------------------------------------------------------------
XDIN0 vdd 0 in0l IN0 IN0B swdrv
XDIN1 vdd 0 in1l IN1 IN1B swdrv
XDIN2 vdd 0 in2l IN2 IN2B swdrv
XDIN3 vdd 0 in3l IN3 IN3B swdrv
XDAZ  vdd 0 azl  AZ  AZB  swdrv
XDRD0 vdd 0 rd0l RD0 RD0B swdrv
XDRD1 vdd 0 rd1l RD1 RD1B swdrv
XDRD2 vdd 0 rd2l RD2 RD2B swdrv
XDRD3 vdd 0 lo   RD3 RD3B swdrv
XDWR0 vdd 0 wr0l WR0 WR0B swdrv
XDWR1 vdd 0 wr1l WR1 WR1B swdrv
XDWR2 vdd 0 wr2l WR2 WR2B swdrv
XDWR3 vdd 0 wr3l WR3 WR3B swdrv
XDS01 vdd 0 lo   S01 S01B swdrv
XDS02 vdd 0 lo   S02 S02B swdrv
XDS03 vdd 0 s03l S03 S03B swdrv
XDS12 vdd 0 lo   S12 S12B swdrv
XDS13 vdd 0 s13l S13 S13B swdrv
XDS23 vdd 0 lo   S23 S23B swdrv
XDSMP vdd 0 smpl SMP SMPB swdrv
XDSEL vdd 0 sell SEL SELB swdrv
XDRST vdd 0 rstl RST RSTB swdrv
XDLAT vdd 0 latl LAT LATB swdrv

* ---- DAC core and the comparator on BO -----------------------------------------------------------
XDAC vdd 0 vrefp vrefn rb bo bo ibuf
+ RD0 RD0B RD1 RD1B RD2 RD2B RD3 RD3B WR0 WR0B WR1 WR1B WR2 WR2B WR3 WR3B
+ IN0 IN0B IN1 IN1B IN2 IN2B IN3 IN3B
+ S01 S01B S02 S02B S03 S03B S12 S12B S13 S13B S23 S23B AZ AZB dac_core
XCMP vdd 0 icmp vin bo vrefn SMP SMPB SEL SELB RST RSTB LAT d db comparator
CWBO bo 0 15f
CWRP vrefp 0 30f
CWRN vrefn 0 40f

* Step tclk/300 in fast mode: at ss_cold the read at VREFN after the step down still moved by
* 14 uV from tclk/100. tclk/100 in low-power mode: every figure within 1.2 uV of tclk/300 at tt.
* 1 TOhm on every node: with the split auto-zero switch the first operating point at ss_cold in
* low-power mode failed without it. It draws 0.45 pA from a node at 0.45 V; the droop figures
* there moved by 0.1 uV at most against a run started from a nodeset.
.option rshunt=1e12
.tran {tclk/steps} {t0+49*tclk} 0 {tclk/steps}
VTC tcnode 0 {tclk}
VT0 t0node 0 {t0}

.control
set num_threads=1
run
let tc = v(tcnode)[0]
let t0 = v(t0node)[0]
let q = tc/4
let bb = 0.5e-9

* ---- levels left by the previous conversion ----
let t = t0-bb
meas tran p0 find v(xdac.c0) at=$&t
meas tran p1 find v(xdac.c1) at=$&t
meas tran p2 find v(xdac.c2) at=$&t
meas tran p3 find v(xdac.c3) at=$&t

* ---- INIT levels ----
let t = t0+2*tc-bb
meas tran i0a find v(xdac.c0) at=$&t
meas tran i2a find v(xdac.c2) at=$&t
meas tran i1a find v(xdac.c1) at=$&t
meas tran i3a find v(xdac.c3) at=$&t
let t = t0+2*tc+q
meas tran i0b find v(xdac.c0) at=$&t
meas tran i2b find v(xdac.c2) at=$&t
meas tran i1b find v(xdac.c1) at=$&t

* ---- copy at VREFN: write of C3 ----
let t = t0+3*tc-bb
meas tran w3a find v(xdac.c3) at=$&t
let t = t0+3*tc+q
meas tran w3b find v(xdac.c3) at=$&t
meas tran c1a find v(xdac.c1) at=$&t

* ---- share at VREFN: S13, C1 read ----
let t = t0+4*tc
meas tran s1a find v(xdac.c1) at=$&t
meas tran s3a find v(xdac.c3) at=$&t
let t = t0+6*tc+q
meas tran s3b find v(xdac.c3) at=$&t

* ---- copy at VREFP: read of C0 across a step, write of C3 ----
let t = t0+7*tc
meas tran r0a find v(xdac.c0) at=$&t
meas tran rb0 find v(rb) at=$&t
let t = t0+8*tc-bb
meas tran w3c find v(xdac.c3) at=$&t
let t = t0+8*tc+q
meas tran r0b find v(xdac.c0) at=$&t
meas tran w3d find v(xdac.c3) at=$&t

* ---- share at VREFP: S03, C0 read ----
let t = t0+9*tc
meas tran s0c find v(xdac.c0) at=$&t
meas tran s3c find v(xdac.c3) at=$&t
let t = t0+11*tc+q
meas tran s3d find v(xdac.c3) at=$&t

* ---- reads with RB at the level: C2 at VREFP, C1 at VREFN ----
let t = t0+12*tc
meas tran r2a find v(xdac.c2) at=$&t
let t = t0+13*tc+q
meas tran r2b find v(xdac.c2) at=$&t
let t = t0+16*tc
meas tran r1c find v(xdac.c1) at=$&t
let t = t0+17*tc+q
meas tran r1d find v(xdac.c1) at=$&t

* ---- read of C1 across a step ----
let t = t0+14*tc
meas tran r1a find v(xdac.c1) at=$&t
meas tran rb1 find v(rb) at=$&t
let t = t0+15*tc+q
meas tran r1b find v(xdac.c1) at=$&t

* ---- hold ----
let t = t0+18*tc+q
meas tran h0a find v(xdac.c0) at=$&t
meas tran h1a find v(xdac.c1) at=$&t
meas tran h2a find v(xdac.c2) at=$&t
meas tran h3a find v(xdac.c3) at=$&t
meas tran haa find v(xdac.xbuf.caz) at=$&t
let t = t0+48*tc+q
meas tran h0b find v(xdac.c0) at=$&t
meas tran h1b find v(xdac.c1) at=$&t
meas tran h2b find v(xdac.c2) at=$&t
meas tran h3b find v(xdac.c3) at=$&t
meas tran hab find v(xdac.xbuf.caz) at=$&t

* ---- per-event figures, uV ----
let lsb = 0.3/1024
let init_c0_uv = 1e6*(i0b - 0.45)
let init_c2_uv = 1e6*(i2b - 0.45)
let init_c1_uv = 1e6*(i1b - 0.15)
let init_c3_uv = 1e6*(i3a - 0.15)
let q_init_hi_uv = 1e6*(i0b - i0a)
let q_init_lo_uv = 1e6*(i1b - i1a)
let q_write_lo_uv = 1e6*(w3b - w3a)
let q_write_hi_uv = 1e6*(w3d - w3c)
let q_share_lo_uv = 1e6*(s3b - (s1a + s3a)/2)
let q_share_hi_uv = 1e6*(s3d - (s0c + s3c)/2)
let q_read_hi_uv = 1e6*(r2b - r2a)
let q_read_lo_uv = 1e6*(r1d - r1c)
let k_read_up = (r0b - r0a - 1e-6*q_read_hi_uv)/(rb0 - r0a)
let k_read_down = (r1b - r1a - 1e-6*q_read_lo_uv)/(rb1 - r1a)
let step_read_up_uv = 1e6*(r0b - r0a)
let step_read_down_uv = 1e6*(r1b - r1a)
let rb_step_up_v = rb0 - r0a
let rb_step_down_v = rb1 - r1a

* ---- worst values: the larger of a and b is (a + b + |a - b|)/2 ----
let a = abs(init_c0_uv)
let b = abs(init_c2_uv)
let m = (a + b + abs(a - b))/2
let b = abs(init_c1_uv)
let m = (m + b + abs(m - b))/2
let b = abs(init_c3_uv)
let m = (m + b + abs(m - b))/2
let init_err_lsb = 1e-6*m/lsb

let a = abs(q_read_lo_uv)
let b = abs(q_read_hi_uv)
let m = (a + b + abs(a - b))/2
let b = abs(step_read_up_uv)
let m = (m + b + abs(m - b))/2
let b = abs(step_read_down_uv)
let read_uv = (m + b + abs(m - b))/2

let a = abs(q_write_lo_uv)
let b = abs(q_write_hi_uv)
let copy_uv = (a + b + abs(a - b))/2
let a = abs(q_share_lo_uv)
let b = abs(q_share_hi_uv)
let share_uv = (a + b + abs(a - b))/2
let m = (read_uv + copy_uv + abs(read_uv - copy_uv))/2
let mem_err_uv = (m + share_uv + abs(m - share_uv))/2

let a = k_read_up
let b = k_read_down
let k_read = (a + b + abs(a - b))/2

let droop_c0_uv = 1e6*(h0b - h0a)
let droop_c1_uv = 1e6*(h1b - h1a)
let droop_c2_uv = 1e6*(h2b - h2a)
let droop_c3_uv = 1e6*(h3b - h3a)
let droop_az_uv = 1e6*(hab - haa)
let a = abs(droop_c0_uv)
let b = abs(droop_c1_uv)
let m = (a + b + abs(a - b))/2
let b = abs(droop_c2_uv)
let m = (m + b + abs(m - b))/2
let b = abs(droop_c3_uv)
let droop_uv = (m + b + abs(m - b))/2
let b = abs(droop_az_uv)
let droop_all_uv = (droop_uv + b + abs(droop_uv - b))/2

echo "start_c0_v = $&p0"
echo "start_c1_v = $&p1"
echo "start_c2_v = $&p2"
echo "start_c3_v = $&p3"
echo "init_c0_uv = $&init_c0_uv"
echo "init_c1_uv = $&init_c1_uv"
echo "init_c2_uv = $&init_c2_uv"
echo "init_c3_uv = $&init_c3_uv"
echo "init_err_lsb = $&init_err_lsb"
echo "q_init_lo_uv = $&q_init_lo_uv"
echo "q_init_hi_uv = $&q_init_hi_uv"
echo "q_read_lo_uv = $&q_read_lo_uv"
echo "q_read_hi_uv = $&q_read_hi_uv"
echo "q_write_lo_uv = $&q_write_lo_uv"
echo "q_write_hi_uv = $&q_write_hi_uv"
echo "q_share_lo_uv = $&q_share_lo_uv"
echo "q_share_hi_uv = $&q_share_hi_uv"
echo "step_read_up_uv = $&step_read_up_uv"
echo "step_read_down_uv = $&step_read_down_uv"
echo "k_read_up = $&k_read_up"
echo "k_read_down = $&k_read_down"
echo "k_read = $&k_read"
echo "rb_step_up_v = $&rb_step_up_v"
echo "rb_step_down_v = $&rb_step_down_v"
echo "read_uv = $&read_uv"
echo "copy_uv = $&copy_uv"
echo "share_uv = $&share_uv"
echo "mem_err_uv = $&mem_err_uv"
echo "hold_c0_v = $&h0a"
echo "hold_c1_v = $&h1a"
echo "hold_c2_v = $&h2a"
echo "hold_c3_v = $&h3a"
echo "droop_c0_uv = $&droop_c0_uv"
echo "droop_c1_uv = $&droop_c1_uv"
echo "droop_c2_uv = $&droop_c2_uv"
echo "droop_c3_uv = $&droop_c3_uv"
echo "droop_az_uv = $&droop_az_uv"
echo "droop_uv = $&droop_uv"
echo "droop_all_uv = $&droop_all_uv"
.endc
.end
