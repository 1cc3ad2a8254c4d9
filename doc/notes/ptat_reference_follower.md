# PTAT mirror with its reference branch at the output drain voltage

The second pass asked for a mirror whose reference units sit at the same drain voltage as the output units, so that short units copy well and the gate on pn shrinks. We tried it as a follower mirror and did not land it. The design keeps the mirror of the first pass, and the start-up, headroom and copy targets stay pending.

## The follower mirror

In every attempt the reference branch is five units and their cascode, and it drains into a new node pr together with XMC2. A native follower (nfet_03v3_nvt, drain on vdds, gate on pr) drives pn one VGS below pr, and a copy of nb sinks its bias current. The reference cascode then has VSG − VGS(follower) − VDS(unit) of room instead of sharing one VSG with a top device, and XMC2 gains the follower's VGS of compliance. pr is a high-impedance node, so the diode loop has two poles (pr and the gate load on pn) and needs a series RC from pr to vdds.

The static figures beat the design's, most of all the headroom. The start-up does not, and it is the reason the route was dropped.

- The follower only pulls pn up. The start-up injector pulls it down, and while pr is low nothing stops pn below its operating point. A weak follower or a late one lets the current overshoot.
- With the follower always on, there is a second stable state with the loop off: pr high, the follower holding pn above the units' threshold against XSI1. A 100 µs supply ramp ends in it at tt and ss (the current 0.07 and 0.002 of its design value).
- The body of the native device is the substrate, so its VGS rises by about 46 mV as VDD goes from 1.62 to 1.98 V. At ff, 85 °C and 1.98 V this squeezes the reference cascode unless the follower is wide and lightly biased, and a wide follower gives little compliance at ss, 0 °C.

## Attempts

Static figures come from plain ngspice operating points and DC sweeps of ptat_gen alone, with the charge outputs held at 1.0 V, IREF_C into nine R0 units and the bias outputs into the oscillators' bias diodes. Copy is IREF_C over the loop current at ff, low R and C, 1.98 V, at 0, 60 and 85 °C. Headroom uses the headroom bench's rule (the supply below the corner value at which the loop current has moved 0.1%) at ss with high R and C and at ss with low R and C, both 1.62 V and 0 °C. Supply shift is the change of the loop current over 1.62 to 1.98 V at 37 °C, at tt and at ff with high R and C. Start-up figures come from plain ngspice transients of ptat_gen alone with the startup bench's ramp-part loads, released 1 µs after the supply is up. Peaks are 1 µs running means. All are schematic figures from plain ngspice without the hs and a compatibility modes that `signoff sim` selects, and their loads differ from the headroom bench's, so the design's headroom at ss reads 60 mV here against 68 mV in the bench.

| Attempt | Change | Copy at ff, 0 / 60 / 85 °C | Headroom, ss / ss low R and C | Supply shift, tt / ff high R and C | Start-up | Outcome |
|---|---|---|---|---|---|---|
| design | first-pass mirror | 1.0031 / 1.0025 / 1.0028 | 60 / 38 mV | 0.076 / 0.087% | tt 6.7 µs to 1%, 10.5 µs to 0.1%, peaks 1.00 | kept |
| 1 | follower w=100 l=0.9 biased at I, wide top devices (w=128 l=1) on vcas above XMC1 and XMC2, units w=16 l=16, XPB w=2 | 1.0016 / 1.0012 / 1.0013 | 28 / 16 mV | 0.061 / 0.064% | | dropped, headroom |
| 2 | attempt 1 with a follower of w=8, vcas branch without its cascode | 1.0020 / 1.0032 / 1.0061 | 102 / 80 mV | 0.071 / 0.121% | | dropped, copy at 85 °C |
| 3 | attempt 2 with XMC1, XMC2 w=64 l=16 and no top devices in the pair or the loop branch, follower w=100, units w=24 l=12 | 1.0012 / 1.0013 / 1.0019 | 80 / 62 mV | 0.106 / 0.129% | tt 6.2 µs, ss 6.2 µs to 1%, peaks 1.26 to 1.38, vcas rings | dropped |
| 4 | attempt 3 with XMC1, XMC2 back at w=32 l=8 under their top devices, the loop branch top device back, follower drain gated by sn | 1.0012 / 1.0013 / 1.0019 | 86 / 64 mV | 0.045 / 0.057% | tt 3.8 µs, ss 4.7 µs to 1%, peaks 1.26 to 1.31, IREF_C 1.46 to 1.66 | dropped, overshoot |
| 5 | attempt 4 with the follower always on, biased at 2I, and pr pulled down while sn is high (w=0.42 l=2 with a series xhigh_po l=100) | 1.0013 / 1.0018 / 1.0031 | 102 / 78 mV | 0.048 / 0.080% | tt 3.2 / 3.9 µs, ss 4.1 / 5.1 µs, ff 3.0 / 4.0 µs to 1% / 0.1%, peaks 1.20, 1.18, 1.01 | dropped, see below |

In these runs attempt 5 reached the headroom and supply targets, copied better than the design at 0 and 60 °C and 0.0003 worse at 85 °C, and met the settling targets in ptat_gen alone. Note that the same runs read the design's supply shift at the ff, high R and C crossing as 0.087%, where the headroom bench (`signoff sim corners/crossings.toml headroom --corner ff_hot_high_rc --at temp=37`) reads 0.122%, so the supply column only ranks the attempts. In the startup bench with the whole tfc_analog (`signoff sim signoff/ikawaketherm.toml startup --corner ss`, schematic ptat_gen, extracted osc_core, release at 1 ns with trtol=1) it read settle_us 7.07 µs, settle_fine_us 7.96 µs, ipeak_ratio 1.387 and iref_c_peak_ratio 1.68, against the limit of 1.2 on both peaks. It also drew about 5 µA more than the design (20.8 against 15.4 µA from VDD at tt, 37 °C, in the operating point above).

Other trials on the way:

- Units w=16 l=4 (a quarter of the gate area) settled within 4.7 µs at tt but copied at 1.0034 / 1.0035 / 1.0051 and shifted 0.147 / 0.190% with supply. The area is also what holds the mirror's share of the ratio mismatch (`make mismatch-static` gives ptat_gen 1.62% of ratio sigma with the design), so it was not pursued.
- The RC on pr is tight. Against the 20 × 20 µm MIM of attempt 5, a 14 × 14 µm one left the loop unsettled 13 µs after release at tt, and 28 × 28 and 40 × 40 µm ones raised the current peaks to 1.26 and 1.78.
- Gating the sink with sn as well as the follower left the loop at 0.60 to 0.85 of its design value after 13 µs at ss.
- Shorting pr to pn through a native switch while sn is high, in place of the pr pull-down of attempt 5, turned the reference branch into a diode during start-up but raised the current peaks to 1.23 at tt and 1.45 at ss, and settling to 6.4 and 7.3 µs.
- In the design's own mirror, XMC1 and XMC2 at w=64 l=16 moved the supply shift only to 0.073 / 0.083%, and the loop had not settled 13 µs after release (four times the gate on vcas).

## What is left

The follower mirror needs a start-up that brings pr and pn up together and never leaves the follower holding a dead loop. A start-up that drives pr rather than pn, with a diode-like path at pn that only acts during start-up, is the next thing to try. Until then the rows ptat_startup at 5 µs, the 0.1% settling at 6 µs, headroom of 100 mV at ss and the low R and C crossing stay pending with the design's figures.
