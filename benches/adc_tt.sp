* adc_tt: the whole ADC on transistors at the typical corner in fast mode, 11 inputs across the
* reference span plus two over-range inputs (0.05 V and 0.55 V: codes must clip to 0 and 1023).
* Inputs VREFN + (0.02 + 0.096 k) x 0.3 V, k = 0..10, then 0.05 V and 0.55 V, one conversion
* each, back to back (START held high). VIN steps in the middle of a conversion, through 1 kOhm;
* the references through 100 Ohm; clock and logic inputs with 1 ns edges. The supply ramps up
* in 0.5 us and RST_N is held low for the datasheet's 2 us, so the buffer auto-zeroes during
* reset. The post script maps each EOC to the input sampled 30 clocks before it and prints
* inl_lsb (least-squares line over the 11 in-range codes), code_low and code_high.
* Step T/50 and reltol 1e-3, as adc_corner (notes/whole-adc-step.md).
.include $ROOT/cells/aalmic.spice
.param fast=1
.param tclk = 62.5n
.param trst = 2u
.param tv = {trst + 16*tclk}
.param tconv = {32*tclk}
VDD vdd 0 pwl(0 0 0.5u {vdd})
VRP vrps 0 0.45
RRP vrps vrefp 100
VRN vrns 0 0.15
RRN vrns vrefn 100
VCK clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
VRS rstn 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
VST start 0 {vdd}
VFS fastp 0 {fast*vdd}
VIN vins 0 pwl(0 0.1557
+ {tv+0*tconv} 0.1557 {tv+0*tconv+1n} 0.1845
+ {tv+1*tconv} 0.1845 {tv+1*tconv+1n} 0.2133
+ {tv+2*tconv} 0.2133 {tv+2*tconv+1n} 0.2421
+ {tv+3*tconv} 0.2421 {tv+3*tconv+1n} 0.2709
+ {tv+4*tconv} 0.2709 {tv+4*tconv+1n} 0.2997
+ {tv+5*tconv} 0.2997 {tv+5*tconv+1n} 0.3285
+ {tv+6*tconv} 0.3285 {tv+6*tconv+1n} 0.3573
+ {tv+7*tconv} 0.3573 {tv+7*tconv+1n} 0.3861
+ {tv+8*tconv} 0.3861 {tv+8*tconv+1n} 0.4149
+ {tv+9*tconv} 0.4149 {tv+9*tconv+1n} 0.4437
+ {tv+10*tconv} 0.4437 {tv+10*tconv+1n} 0.05
+ {tv+11*tconv} 0.05 {tv+11*tconv+1n} 0.55)
RIN vins vin 1k
XADC vdd 0 vin vrefp vrefn clk rstn start fastp
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc aalmic
.option reltol=1e-3 klu
.tran {tclk/50} {trst+13.5*tconv} 0 {tclk/50}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vins eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xadc.smp_l
run
wrdata adc_codes.txt v(vins) v(xadc.smp_l) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.endc
.end
