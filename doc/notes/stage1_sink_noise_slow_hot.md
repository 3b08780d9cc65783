# Input noise of the folding sinks at slow and hot

## Failure

The first stage 1 met the noise row at the three corners (41.5, 40.1 and
39.9 nV/rtHz) but gave 49.3 nV/rtHz at ss, 1.62 V and 85 C with the
passives high, against 45. The NMOS sinks (XMSKP, XMSKN) dominated with
23.7 nV/rtHz each, referred to the input, then the input pair (18.1 each)
and the split sinks of the common-mode loop (14.1 each), nearly all of it
thermal. Each side folded 6 uA (4 uA of pair current and a 2 uA cascode
branch) into sinks at a gm/Id of 8.6 at tt and 12.3 at ss_cold, against a
pair of 4 uA at gm/Id near 17, so the sinks carried more transconductance
than the pair.

## Cause

The thermal noise of a sink, referred to the input, grows with gm_sink /
gm_pair^2, and at a fixed headroom the sink gm follows its current. The
cascode branch added a third to the sink current without adding any pair
transconductance. Degenerating the sinks was weighed and not taken: a
resistor only gains against the device at a drop of 0.3 V or more, which
the folding node does not have at ff_hot.

## Fix

Each cascode branch is now 1 unit instead of 2, and the tail 12 units
(6 uA a side) instead of 8, so the sink current per side rises only from
6 uA to 7 uA while the pair transconductance rises by half. The pair is
W=96 L=1.5 nf=12, which keeps the current density of the vcmi replica, and
the main sinks are 5 units. Stage 1 takes 14 uA instead of 12 uA.

A first try with a 10-unit tail (W=80 pair, 4-unit sinks, stage 1 at its
old 12 uA) gave 39.7 nV/rtHz at ss_cold with 85 C, but 40.9 nV/rtHz at ff,
85 C with the passives high, which misses the 40 nV/rtHz target of the
design. The 12-unit tail gives the figures in the OTA document, at most
37.6 nV/rtHz over the corners and crossings run
(`signoff sim signoff/mirrorchop.toml noise --corner ss_cold --at temp=85`
and `signoff sim benches/curves/loop.toml noise --corner CROSSING`).
