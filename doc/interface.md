# AALMIC block interfaces

The contract between the blocks: port lists, control polarity and the sequence of the control
lines over one conversion. Each block's file under `cells/` keeps its ports in the order given
here. Voltages: VDD 1.08 to 1.32 V, VREFN = 0.15 V, VREFP = 0.45 V, LSB = 293 uV.

## Control lines

Every analog switch is driven by one `swdrv` line: a pair `X`/`XB`, `X` high (VDD) closes the
switch, `XB` is its complement. A transmission gate takes `X` on its NMOS gate and `XB` on its
PMOS gate. `swdrv` makes each closing edge at least 1 ns later than each opening edge (at ff_hot),
so every switch that opens at a clock edge opens before any switch that closes at that edge.

| line | switch it drives | closed during |
|---|---|---|
| RD0..RD3 | read TG of Ci onto RB | copy: the kept bound K; share and compare: the trial holder W; sample: RD1 (C1 at VREFN puts RB on VREFN) |
| WR0..WR3 | write TG of Ci from BO | copy: the free capacitor F |
| IN0..IN3 | INIT TG of Ci (C0, C2 to VREFP; C1, C3 to VREFN) | sample |
| S01 S02 S03 S12 S13 S23 | pairwise share TG between Ci and Cj | share and compare: the pair W-F |
| AZ | buffer auto-zero (nulling loop closed, main inputs on VAZ = VREFN, FB-OUT TG open) | sample, reset, idle |
| SMP | comparator Cs bottom plate to VIN | sample |
| SEL | comparator Cs bottom plate to VDAC (= BO) | second half of share, and compare |
| RST | comparator top plates to VCM (= VREFN) and preamp output-offset storage reset | sample, except its last half clock; reset; idle |
| LAT | comparator latch strobe (regenerate while high, reset while low) | second half of compare |
| FAST_Q | bias x10 (fast mode) | fast mode |

## Switches

Every switch that passes a DAC, reference, input or buffer-output level (0.15..0.47 V, more than
0.3 V) is the bootstrapped NMOS switch `bsw` (cells/bsw.spice; ports `VDD VSS VL VR A B EN ENB`,
parameter w; VL = VREFN; VR = a low-impedance node near the switched level, which the bootstrap
draws its charge from: BO inside the DAC, the source itself for a switch fed from a reference or
from VIN). At ss_cold a plain
transmission gate of 1 um + 1 um measured 28 kOhm at 0.47 V; bsw at w = 2 um about 1 kOhm,
nearly flat over 0.15..0.47 V. Off at ff_hot it leaks about 40 pA at w = 2.5 um with 0.3 V
across it (gate at VSS, VGS = -0.15 V).

## Sequence (32 clocks, counted c = 0..31 from the rising edge that starts the conversion)

| c | phase | lines high |
|---|---|---|
| 0 | sample | IN0..IN3, RD1, AZ, SMP, RST |
| 1 | sample | as c = 0, but RST falls at the falling edge of CLK (the top plates open first) |
| 2 + 3j | copy, bit j | RD[K], WR[F] |
| 3 + 3j | share, bit j | S[W,F], RD[W]; SEL from the falling edge of CLK |
| 4 + 3j | compare, bit j | S[W,F], RD[W], SEL; LAT while CLK is low |

SEL closes half a clock into the share, once BO has left the copied bound K for the trial: closed
at the share's start, it put the copied level on Cs and took the comparator's top plate below
ground for inputs above mid-scale.

Roles at c = 0: U = C0 (VREFP), L = C1 (VREFN), W = C2 (holds U's value), F = C3. K is the bound
that W does not duplicate (L for bit 9). At the rising edge that ends a compare the sequencer
registers D_j = (VIN > V_j). If D_j = 1, L is replaced: L := W, W := F, F := old L, and W now
duplicates L, so K := U. If D_j = 0, U is replaced: U := W, W := F, F := old U, K := L. Bits are
MSB first (bit 9 at c = 2..4, bit 0 at c = 29..31). DOUT and the one-clock EOC strobe update at
the rising edge after bit 0 (which is c = 0 of the next conversion).

Reset (RST_N low): all DAC switches open (RD, WR, IN, S low), SMP and SEL low, RST and AZ high,
FAST_Q follows FAST directly, and for eight clocks after RST_N rises, in the sample state; the first
conversion starts at the ninth rising edge after RST_N rises, at the earliest. Idle (START low after reset): the sample
state of c = 0. START is sampled at rising edges (not synchronised); a started conversion runs to
its end even if START falls. FAST is synchronised every clock (two flip-flops); any change of it
aborts a running conversion (no EOC) and spends one 32-clock slot in the idle state, whether or
not a conversion was running.

## Ports

| cell | ports, in order |
|---|---|
| bias | VDD VSS FAST_Q IBUF ICMP |
| buffer | VDD VSS IB INP FB OUT AZ AZB VAZ |
| comparator | VDD VSS IB VIN VDAC VCM SMP SMPB SEL SELB RST RSTB LAT D DB |
| dac_core | VDD VSS VREFP VREFN RB BO BOUT IB RD0 RD0B RD1 RD1B RD2 RD2B RD3 RD3B WR0 WR0B WR1 WR1B WR2 WR2B WR3 WR3B IN0 IN0B IN1 IN1B IN2 IN2B IN3 IN3B S01 S01B S02 S02B S03 S03B S12 S12B S13 S13B S23 S23B AZ AZB |
| swdrv | VDD VSS IN EN ENB (one line; the top has one instance a line) |
| aalmic | VDD VSS VIN VREFP VREFN CLK RST_N START FAST DOUT9 .. DOUT0 EOC (digital ports are d_cosim's, see below) |

dac_core's BOUT is the buffer's output, which the top ties to BO; a bench may open the loop there,
ahead of the FB switch, the shield and the write switches.

The comparator gains SEL/SELB beside the architecture's list: the Cs bottom plate has three
states (VIN, BO, open during copy), which take two switches.

Bias pins: IBUF and ICMP each sink a current from the block they feed (that block holds a
diode-connected PMOS on the pin): about 5 uA in fast mode, 0.5 uA in low-power mode at tt,
constant-gm over corners (weak-inversion beta multiplier: I follows T/R). Measured on the
schematic (`signoff sim signoff/aalmic.toml startup`, settled current into a PMOS diode load):
fast 2.70 / 4.68 / 7.16 uA and low-power 0.296 / 0.507 / 0.771 uA at ss_cold / tt / ff_hot.

## Sequencer vectors (d_cosim)

Inputs, in order: `[clk rst_n start fast d]`. Outputs, in order (one SPICE list; the Verilog
wrapper splits it into ports `vo[24:0]` and `vd[9:0]`, since Icarus's d_cosim shim loses the bits
of a port wider than 32; the first node of a list is the most significant bit of the first port):
`[rd0 rd1 rd2 rd3 wr0 wr1 wr2 wr3 in0 in1 in2 in3 s01 s02 s03 s12 s13 s23 az smp sel rst lat fastq eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]`.
Each control output drives one `swdrv` input through a dac_bridge; `d` comes from the comparator's
D through an adc_bridge.
