# Oscillator core

osc_core holds the two timing capacitors of one VAF oscillator and everything that switches them. The charging current ICHG is steered into capacitor A or B while the other one is held at VSS. Each capacitor has its own vaf_comp that compares it against VC. When the ramping capacitor crosses VC, its comparator sets a NAND SR latch, the latch swaps the two sides, and the ramp mux puts the new ramp on VOSC. The averaging integrator outside the core sees VOSC on a gate only, so nothing resistive loads a timing node.

Each side has a charge line (ga, gb) for its PMOS charge switch and a reset line (ra, rb) for its NMOS reset switch. The charge line follows the latch node that moves first when that side trips, and the reset line follows the node that moves last, so a capacitor is discharged only after the latch has regenerated and ICHG is never dumped into VSS. The mux has its own non-overlap logic, because its two transmission gates must never conduct together. The half period is C·V_C/I plus the comparator and latch delay, and with the loop closed the frequency is I/(4·C·V_avg).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD, PDB | in | power-down, active high, and its complement |
| IB | in | NMOS bias gate line from the wrapper's w=1 l=4 diode |
| ICHG | in | charging current from the PTAT mirror, sourced into the core |
| VC | in | comparator threshold from the integrator |
| VOSC | out | active ramp, for a MOS gate only |
| CLK | out | oscillator clock, high while A ramps |

## Devices

- Each capacitor is four repeated cap_mim_m3_1 units of w=l=11 um (0.25 pF each at typical).
- The charge switches are pfet_01v8 w=2 l=0.15, so ICHG stays within 12 mV of the ramp at its peak (see the compliance note).
- The reset switches are nfet_01v8 w=1 l=0.5. The length keeps the off leakage of the ramping side low at 85 °C.
- Every PMOS in the latch, gate drivers, non-overlap logic and clock buffer is pfet_01v8_hvt, because a minimum pfet_01v8 leaks about 3.7 nA at ff and 85 °C with VGS = 0.
- Each ramp mux gate is an nfet_01v8 of w=2 beside a pfet_01v8_lvt of w=4, l=0.35. With standard devices on both halves, both are nearly off from 0.75 to 0.95 V at ss, 0 °C and 1.62 V, near the top of OSC-PTAT's ramp. The lvt PMOS keeps the gate below about 8 kΩ over the whole ramp there (240 kΩ with standard halves of w=1). The NMOS stays standard, because an lvt one would leak 0.3 to 1.1 nA from VOSC into the reset side at ff and 85 °C.
- The mux enable of each side is a NOR of its own charge line and the other side's NMOS gate, followed by two inverters. At tt the gap between one gate turning off and the other turning on is about 0.2 ns.

## Power-down

PD holds both sides in reset through the gate and reset drivers, presets the latch through a third NAND input (n1 high, so CLK is low and B ramps first after release), opens both mux gates, cuts both comparators and pulls VOSC and ICHG to VSS. The comparator outputs stay low through release, so the preset is kept until the first real crossing.

## Results

All figures below are from scratch decks, run before the reset lines were split from the charge lines, (plain ngspice with the scratch model headers), not from signoff. ICHG came from a bench PMOS mirror, IB from a w=1 l=4 diode fed by the design current of the corner, and the loop was closed by a bench-only behavioural integrator (1 µA/V into 1 pF, target 0.5 V). The core had its own supply source.

| Check | tt, 1.8 V, 27 °C | ss, 1.62 V, 0 °C | ff, 1.98 V, 85 °C |
|---|---|---|---|
| ICHG and IB | 2.0 µA | 1.76 µA | 2.31 µA |
| Frequency, loop closed | 0.995 MHz | 0.768 MHz | 1.316 MHz |
| VOSC average, loop closed | 0.500 V | 0.500 V | 0.501 V |
| VC, loop closed | 0.989 V | 1.009 V | 0.969 V |
| Core supply current (both comparators included) | 2.04 µA | 1.96 µA | 2.31 µA |
| Highest ICHG voltage, loop closed | 1.02 V | 1.03 V | 1.01 V |
| Reset of the capacitor to 10 mV | | 17 ns | |
| Power-down supply current | | | 0.85 nA |
| Leakage off a timing node at 1.0 V | | | 26 pA |

With VC held at 1.0 V and the loop open (tt), the ramp peaked at 1.036 V and the core ran at 0.951 MHz, against 0.965 MHz from I/(2·C·V_peak). With VC held at 1.15 V at ss, the ramp peaked at 1.192 V and ICHG at 1.204 V.

The power-down current was taken from a 10 µs transient with PD held, the IB line at VSS and the ICHG mirror cut. The timing-node leakage was taken from the droop of a capacitor left at 1.0 V with ICHG stopped, and it includes the drain of the bench mirror.

The same closed-loop deck was run once at crossings of the corners. The loop locked in every case, with the VOSC average within 3 mV of the target.

| Case | ICHG | Frequency |
|---|---|---|
| ff, 1.62 V, 85 °C | 2.31 µA | 1.307 MHz |
| ss, 1.98 V, 0 °C | 1.76 µA | 0.772 MHz |
| ss, 1.62 V, 85 °C | 2.31 µA | 1.011 MHz |
| ss, 1.62 V, 0 °C, low R and C | 1.76 µA | 0.993 MHz |

## Inside osc_ptat

We also ran osc_ptat from ip/ with this core and the vaf_ota of the time, with ICHG and IB from bench sources at the design current. The loop locks at every corner. VC then carries a ripple of about 0.2 V and is near its top when the ramp crosses it. At tt the core ran at 1.043 MHz with the VOSC average at 0.499 V.

The frequency is about 5% above the ideal-integrator case. The capacitance on VOSC (mostly the integrator input, about 60 fF by the jump at each swap) is charged to the ramp peak and shared into the fresh capacitor when the mux swaps. The half period stays C·V_peak/I, but the ramp now starts near 0.05 V, so the loop settles at a higher frequency for the same VOSC average. The factor is about 1 + C_VOSC/C and is the same in both oscillators as long as their VOSC loads match.

## Not done yet

- The core has not been run in osc_con or tfc_analog.
- The timing-node leakage was checked only at ff and 85 °C.
- Charge injection and the ICHG node's own capacitance add a small fixed charge at every swap. They have not been split out from the measured frequency.
