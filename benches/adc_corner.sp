* adc_corner: the whole ADC on transistors at every corner, both modes (param fast), 5 inputs at
* 0.03, 0.27, 0.51, 0.74 and 0.97 of full scale, then 5 at 0.18, 0.24, 0.30, 0.36 and 0.42 V,
* which land on the codes just above mid-scale, one conversion each, back to back (START high),
* then the first input once more: the first conversion after reset must give its code.
* VIN steps in the middle of a conversion, through 1 kOhm; references through 100 Ohm; clock and
* logic inputs with 1 ns edges. The supply ramps up in 0.5 us and RST_N is held low for the
* datasheet's reset time (2 us in fast mode, 10 us in low-power mode). The post script pairs each
* EOC with the input sampled 30 clocks before it and prints inl_lsb and reversals for each set,
* and first_err_lsb. The first conversion starts at the ninth clock after RST_N rises; the run
* stops at 11.5 conversion times, after the eleventh EOC and before a twelfth.
* Step T/50 with reltol 1e-3 in fast mode and 3e-4 in low-power mode, where 1e-3 moved codes by
* up to 2 (notes/whole-adc-step.md).
.include $ROOT/cells/aalmic.spice
.param tclk = {fast > 0.5 ? 62.5n : 625n}
.param trst = {fast > 0.5 ? 2u : 10u}
.param tv = {trst + 16*tclk}
.param tconv = {32*tclk}
.csparam fast_mode = {fast}
VDD vdd 0 pwl(0 0 0.5u {vdd})
VRP vrps 0 0.45
RRP vrps vrefp 100
VRN vrns 0 0.15
RRN vrns vrefn 100
VCK clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
VRS rstn 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
VST start 0 {vdd}
VFS fastp 0 {fast*vdd}
VIN vins 0 pwl(0 0.1590
+ {tv+0*tconv} 0.1590 {tv+0*tconv+1n} 0.2310
+ {tv+1*tconv} 0.2310 {tv+1*tconv+1n} 0.3030
+ {tv+2*tconv} 0.3030 {tv+2*tconv+1n} 0.3720
+ {tv+3*tconv} 0.3720 {tv+3*tconv+1n} 0.4410
+ {tv+4*tconv} 0.4410 {tv+4*tconv+1n} 0.1800
+ {tv+5*tconv} 0.1800 {tv+5*tconv+1n} 0.2400
+ {tv+6*tconv} 0.2400 {tv+6*tconv+1n} 0.3000
+ {tv+7*tconv} 0.3000 {tv+7*tconv+1n} 0.3600
+ {tv+8*tconv} 0.3600 {tv+8*tconv+1n} 0.4200
+ {tv+9*tconv} 0.4200 {tv+9*tconv+1n} 0.1590)
RIN vins vin 1k
XADC vdd 0 vin vrefp vrefn clk rstn start fastp
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc aalmic
.option klu
.tran {tclk/50} {trst+11.5*tconv} 0 {tclk/50}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
if fast_mode > 0.5
  option reltol=1e-3
else
  option reltol=3e-4
end
save vins eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xadc.smp_l
run
wrdata adc_codes.txt v(vins) v(xadc.smp_l) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
