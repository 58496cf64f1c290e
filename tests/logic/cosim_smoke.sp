* Sequencer d_cosim wrapper: bit order of the input and the output vector
* Drives [clk rst_n start fast d] through adc_bridges, reads the 35 outputs through dac_bridges
* and checks lines that only the right order of both vectors gives: FAST_Q in reset (fast is the
* fourth input), the idle and first-bit lines (rd1 against rd0, wr3, s23), the role rotation
* after d = 1 for bit 9 (d is the fifth input) and DOUT = 512 (dout9 first) with its EOC.
* Each check prints 1 when every line it names is right. A measure that fails leaves its check
* unprinted, which the test runner counts as a failure.
* Run from the project root: ngspice -b tests/logic/cosim_smoke.sp

.model seq_model d_cosim simulation="ivlng" sim_args=["build/rtl/sequencer_cosim"]
.model in_br adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-11 fall_delay=1e-11
.model out_br dac_bridge out_low=0 out_high=1.2 t_rise=1e-10 t_fall=1e-10

* bench sources: 1 ns edges, through 100 Ohm onto 10 fF
vclk  clk_s 0 pulse(0 1.2 5n 1n 1n 49n 100n)
vrst  rst_s 0 pwl(0 0 255n 0 256n 1.2)
vstart start_s 0 pwl(0 0 1030n 0 1031n 1.2 2600n 1.2 2601n 0)
vfast fast_s 0 1.2
vd    d_s 0 pwl(0 1.2 1630n 1.2 1631n 0)
r1 clk_s clk 100
r2 rst_s rst_n 100
r3 start_s start 100
r4 fast_s fast 100
r5 d_s d 100
c1 clk 0 10f
c2 rst_n 0 10f
c3 start 0 10f
c4 fast 0 10f
c5 d 0 10f

abr [clk rst_n start fast d] [dclk drst dstart dfast dd] in_br
aseq [dclk drst dstart dfast dd]
+ [q_rd0 q_rd1 q_rd2 q_rd3 q_wr0 q_wr1 q_wr2 q_wr3 q_in0 q_in1 q_in2 q_in3
+  q_s01 q_s02 q_s03 q_s12 q_s13 q_s23 q_az q_smp q_sel q_rst q_lat q_fastq q_eoc
+  q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0] seq_model
aout [q_rd0 q_rd1 q_rd2 q_rd3 q_wr0 q_wr1 q_wr2 q_wr3 q_in0 q_in1 q_in2 q_in3
+  q_s01 q_s02 q_s03 q_s12 q_s13 q_s23 q_az q_smp q_sel q_rst q_lat q_fastq q_eoc
+  q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0]
+ [rd0 rd1 rd2 rd3 wr0 wr1 wr2 wr3 in0 in1 in2 in3 s01 s02 s03 s12 s13 s23
+  az smp sel rst lat fastq eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] out_br

.control
set num_threads=1
tran 1n 4500n
* reset: FAST_Q follows FAST, AZ and RST high, switches open
meas tran fastq_reset find v(fastq) at=150n
meas tran az_reset find v(az) at=150n
meas tran rst_reset find v(rst) at=150n
meas tran smp_reset find v(smp) at=150n
meas tran in0_reset find v(in0) at=150n
meas tran rd1_reset find v(rd1) at=150n
meas tran eoc_reset find v(eoc) at=150n
let check_reset = (fastq_reset gt 0.6) * (az_reset gt 0.6) * (rst_reset gt 0.6) * (smp_reset lt 0.6) * (in0_reset lt 0.6) * (rd1_reset lt 0.6) * (eoc_reset lt 0.6)
echo "check_reset = $&check_reset"
* idle sample state after the eight clocks of reset release
meas tran in0_idle find v(in0) at=1050n
meas tran in3_idle find v(in3) at=1050n
meas tran rd1_idle find v(rd1) at=1050n
meas tran rd0_idle find v(rd0) at=1050n
meas tran rd2_idle find v(rd2) at=1050n
meas tran smp_idle find v(smp) at=1050n
meas tran fastq_idle find v(fastq) at=1050n
meas tran sel_idle find v(sel) at=1050n
let check_idle = (in0_idle gt 0.6) * (in3_idle gt 0.6) * (rd1_idle gt 0.6) * (rd0_idle lt 0.6) * (rd2_idle lt 0.6) * (smp_idle gt 0.6) * (fastq_idle gt 0.6) * (sel_idle lt 0.6)
echo "check_idle = $&check_idle"
* copy of bit 9: K = C1 read, F = C3 written
meas tran rd1_copy9 find v(rd1) at=1350n
meas tran wr3_copy9 find v(wr3) at=1350n
meas tran rd0_copy9 find v(rd0) at=1350n
meas tran wr0_copy9 find v(wr0) at=1350n
meas tran smp_copy9 find v(smp) at=1350n
let check_copy9 = (rd1_copy9 gt 0.6) * (wr3_copy9 gt 0.6) * (rd0_copy9 lt 0.6) * (wr0_copy9 lt 0.6) * (smp_copy9 lt 0.6)
echo "check_copy9 = $&check_copy9"
* share of bit 9: W = C2 with F = C3; SEL only from the share's falling edge
meas tran s23_share9 find v(s23) at=1450n
meas tran rd2_share9 find v(rd2) at=1450n
meas tran sel_share9 find v(sel) at=1480n
meas tran sel_share9_first_half find v(sel) at=1430n
meas tran s01_share9 find v(s01) at=1450n
meas tran lat_share9 find v(lat) at=1450n
let check_share9 = (s23_share9 gt 0.6) * (rd2_share9 gt 0.6) * (sel_share9 gt 0.6) * (sel_share9_first_half lt 0.6) * (s01_share9 lt 0.6) * (lat_share9 lt 0.6)
echo "check_share9 = $&check_share9"
* compare of bit 9, second half: LAT
meas tran lat_lat find v(lat) at=1580n
let check_lat = (lat_lat gt 0.6)
echo "check_lat = $&check_lat"
* compare of bit 9, first half: no LAT
meas tran lat_lat_first_half find v(lat) at=1530n
let check_lat_first_half = (lat_lat_first_half lt 0.6)
echo "check_lat_first_half = $&check_lat_first_half"
* d = 1 for bit 9: K := U = C0, F := old L = C1
meas tran rd0_copy8 find v(rd0) at=1650n
meas tran wr1_copy8 find v(wr1) at=1650n
meas tran rd1_copy8 find v(rd1) at=1650n
meas tran wr3_copy8 find v(wr3) at=1650n
let check_copy8 = (rd0_copy8 gt 0.6) * (wr1_copy8 gt 0.6) * (rd1_copy8 lt 0.6) * (wr3_copy8 lt 0.6)
echo "check_copy8 = $&check_copy8"
* code 512 (d = 1 for bit 9 only) with its EOC strobe
meas tran eoc_dout find v(eoc) at=4350n
meas tran dout9_dout find v(dout9) at=4350n
meas tran dout8_dout find v(dout8) at=4350n
meas tran dout0_dout find v(dout0) at=4350n
let check_dout = (eoc_dout gt 0.6) * (dout9_dout gt 0.6) * (dout8_dout lt 0.6) * (dout0_dout lt 0.6)
echo "check_dout = $&check_dout"
* one clock later: EOC low, the code held
meas tran eoc_dout_held find v(eoc) at=4450n
meas tran dout9_dout_held find v(dout9) at=4450n
meas tran dout1_dout_held find v(dout1) at=4450n
let check_dout_held = (eoc_dout_held lt 0.6) * (dout9_dout_held gt 0.6) * (dout1_dout_held lt 0.6)
echo "check_dout_held = $&check_dout_held"
echo "smoke_done"
quit 0
.endc
.end
