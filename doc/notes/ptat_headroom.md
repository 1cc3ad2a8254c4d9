# PTAT headroom at ss, 0 °C

The plan counted the stack on the XM1 side only (VBE, lvt VGS and the mirror output). The tighter stack is the XMC2 side, which holds VBE, the pair VDS, the cascode VDS and the VSG of the PMOS diode. At ss, 0 °C the PMOS lvt threshold is about 0.6 V, and the first sizes left XMC2 with 40 mV at 1.62 V, so the 0.1% band was lost just below the corner supply (margin 6 mV).

We closed it with:

- mirror units near weak inversion (w=32 l=4 at I/5), which brings VSG to about 0.56 V
- a pair VDS of about 0.15 V, set by vcas
- a wider PD switch (w=40 l=0.5), which drops about 4 mV

The headroom bench gives 86 mV at ss. The crossing with low R (ss devices, 0 °C, 1.62 V) gives 64 mV, because the larger current raises VBE and VSG.

## 100 mV at ss is not reached

With the w=32 l=8 mirror units `signoff sim signoff/ikawaketherm.toml headroom --corner ss` gives 68 mV, against the 100 mV the plan asks for. The XMC2 side is still the tight stack, and the pair VDS set by vcas is already at its best value, so the margin can only come from the mirror's VSG or from taking XMC2's drain off pn. We ran the headroom bench's deck in plain ngspice at ss on copies of ptat_gen taken while XSI1 was still w=0.42 l=4. That copy read 62 mV where the sign-off tool reads 68 mV for the design, so the table compares the copies with each other:

| Attempt | Change | Headroom at ss | I change over 1.62 to 1.98 V at ss, 0 °C |
|---|---|---|---|
| reference copy | XNC w=1.6 l=8 | 62 mV | 0.145% |
| 1 | XNC w=3.2, pair VDS about 20 mV lower | 38 mV | 0.53% |
| 2 | XNC w=1, pair VDS higher | 34 mV | 0.110% |
| 3 | mirror units w=64 l=8 (W/L 8) | 94 mV | 0.107% |

Attempt 3 comes closest but doubles the gate area on pn, which the start-up cannot afford (note: PTAT start-up overshoot and slow settling). A mirror whose reference branch works at the outputs' drain voltage, with XMC2 draining into that branch instead of into pn, would give the XMC2 side the compliance of a cascoded output (about 0.3 V below VDD), and is the route left for this row.

Part of the gap between plain ngspice and the sign-off tool is the compatibility mode. `signoff sim` runs ngspice with the hs and a modes (its run.log opens with that note). The headroom bench's deck for ss, as `signoff sim` writes it, reads 68 mV in plain ngspice with `set ngbehavior=hsa` in .spiceinit and 66 mV without it.

## Solver tolerance

The rest of the gap is ngspice's default reltol of 1e-3, which is as large as the 0.1% band that defines the margin. When we added the second sense device on sn (note: PTAT start-up sense at high R), the bench read 64 mV at ss against 68 mV before, although both netlists give the same operating point to five digits with a tighter reltol. The op at the corner supply had landed 0.025% apart. The deck now sets reltol=1e-4. With it, `signoff sim signoff/ikawaketherm.toml headroom --corner ss --samples 0 -j 1` reads 60 mV for both the old and the new sense. The supply shift at ss, 37 °C stays at 0.080%.
