# Design notes

Failures met while bringing up the first cut, each with its cause and fix. Every figure is from the
schematic at tt, from hand runs with ngspice and the kit's combined library: an operating-point deck
of the bias and both stages for the currents and voltages, and copies of benches/step.spice,
loop_dm.spice and loop_cm.spice for the settling, margin and latch-up figures.

## vcmi replica sat at 0.14 V

The replica tail was meant to sit at the edge of saturation, with its sink drawing 20% more than the
tail gives. A tail that is asked for more than it can give goes into deep triode, so the replica
source sank and vcmi came out near 0.14 V at tt. The sink is now sized for 8 uA of the 10 uA the
replica tail gives, so the tail settles in shallow triode near 0.13 V, and the poly resistor sets
the rest of the drop.

## Output common mode drifted to 1.2 V in the step

With only vcmfb1, vcmfb2 and the outputs given in the .ic, the operating point put o1 at 0.17 V,
and loop 1's sense capacitors started hold with -0.62 V across them instead of the refresh
difference vo1ref - vbn1ref (a few tens of mV). The refresh removes a third of that error per
period, so the step deck never reached its operating point. The step deck now also sets o1 at its
refresh level. The deeper cause was a current mismatch between the first stage and its replicas
(next note).

## CMFB refresh levels did not match the stages

The sinks at vbn carried 30 uA more than the pair and loads supply, and the output driver at vo1ref
drew 193 uA while the current source at vbp2ref gave 86 uA. The driver replica and the source
replica are narrow two-finger devices with V_DS = V_GS, so their narrow-width shift and drain
voltage differ from the stage they copy. Both replicas are now sized for the current that matches
the stage at a 0.9 V drain (tags drv@13.4u and psrc@5.15u), and the sink split is chosen so that
the common-mode share carries a quarter of the sink current at vcmfb1 = vbn1ref.

## Loop 1 was too slow and then latched

The common-mode share of the sinks was a quarter of an L = 4 um sink, with 0.4 pF of gate on
vcmfb1 beside 2 x 50 fF of sense capacitance, so the sense divider was about 0.1. Worse, in hold the
output common mode reaches the pair's gates through the sampling capacitors, a rising gate common
mode takes current from the tail (whose output conductance is high near the edge of saturation),
o1 falls and the output rises again. This positive path was as strong as loop 1, and the hold
latched with o1 near 0.2 V. The share is now a short (L = 1 um) device carrying a quarter of the
sink current, and vcmi is lowered from 0.46 V to 0.39 V so that the tail sits 0.13 V above its
saturation voltage, where its output conductance is a third of what it was. loop_cm reports loop 1's
return ratio starting near -180 degrees, as expected for a loop around that positive path.

## Settling of 44 ns against 40 ns

The first sizing took the settling coefficient n at exactly 75 degrees. At 0.05% that is 4.2, a
narrow dip between 4.9 at 74 degrees and 5.3 at 77 degrees, so GBW came out 13% under what the
corners need. The cascode branches also carried only 45 uA against 97 uA in each pair device, so
the rising o1 slewed at 45 uA / 3 pF and the held output spent 28 ns slewing. `make size` now takes
the worst n from 69 to 77 degrees (5.52), and the cascode branches carry the pair current, so the
fold slews alike in both directions. The loads went to L = 4 um to keep their offset share.

## A second operating point in the hold configuration

The small-signal benches pin the sampling capacitors to their end-of-transient voltage, which
closes the positive common-mode path above at DC as well. .op then found a latched solution with
the tail cut off and the outputs at 1.68 V. The benches give .nodeset at the nominal levels, and
the operating point lands on the clocked one.
