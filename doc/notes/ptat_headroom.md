# PTAT headroom at ss, 0 °C

The plan counted the stack on the XM1 side only (VBE, lvt VGS and the mirror output). The tighter stack is the XMC2 side, which holds VBE, the pair VDS, the cascode VDS and the VSG of the PMOS diode. At ss, 0 °C the PMOS lvt threshold is about 0.6 V, and the first sizes left XMC2 with 40 mV at 1.62 V, so the 0.1% band was lost just below the corner supply (margin 6 mV).

We closed it with:

- mirror units near weak inversion (w=32 l=4 at I/5), which brings VSG to about 0.56 V
- a pair VDS of about 0.15 V, set by vcas
- a wider PD switch (w=40 l=0.5), which drops about 4 mV

The headroom bench gives 86 mV at ss. The crossing with low R (ss devices, 0 °C, 1.62 V) gives 64 mV, because the larger current raises VBE and VSG.
