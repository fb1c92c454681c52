cml2cmos: duty cycle spread over mismatch
=========================================

The first inverters and keeper named here were replaced when the buffer's duty
was centred over corners (see the note on the duty over corners). The runs
below were made on the earlier buffer.

The first quad run over 30 mismatch samples at tt gave a buffered duty cycle
of 48.10 to 51.60%, inside the 47.5 to 52.5% limit but with little margin.
The first inverters were then nfet 0.5 um and pfet 3 um, with a keeper of
nfet 0.84 um and pfet 1.68 um, all at minimum length.

We split the spread by stage in a standalone testbench of the buffer, driven
by 150 ps edges of 0.44 V per side (close to the divider's 8.5 V/ns crossing
slope). Over 30 samples the duty cycle had a sigma of 0.72%. The input
amplifiers contributed only 0.13% of that. Most of it came from the first
inverters, where the small nfet fights the keeper's pfet, so the switching
time follows their current ratio.

Four times the area in the input pair or in the mirror pfets changed almost
nothing. Doubling both W and L of the first inverters and the keeper cut the
sigma to 0.43%, but the slower keeper let mid_n and mid_p overlap and moved
the nominal duty cycle to 52.4%. Doubling the widths alone, to nfet 1 um and
pfet 6 um with a keeper of nfet 1.68 um and pfet 3.36 um, gave a sigma of
0.37% at 50.6%. We kept that and widened the NAND pull-up to 10 um to bring
the nominal back to 49.9% at tt.

With those sizes the quad bench over 30 samples at tt gives 48.80 to 51.10%.
Note that the spread grows as the input crossing slows. A 0.2 V sine through
1 kOhm (1.5 V/ns differential) gave a sigma of 1.2% with the old sizes.
