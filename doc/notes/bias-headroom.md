# Bias headroom

The bias block has two reference branches. In the NMOS one, iref enters at the cascode gate
line and drops across xrn to vn, the gate of the NMOS mirrors, so xmnref and its cascode
xmnrefc share the mirror's own Vgs between them. In the PMOS one, xmnp and xmnpc sink a copy of
iref from the PMOS diode stack (xmppref, xmpprefc), and xrp drops the PMOS mirror gate vp to
the cascode gate vcp. Every output is one mirror and one cascode, gated from those four lines.

The margin of a device is Vds − Vdsat, with Vdsat the kit model's vdss. It was read with the
channel at its settled operating point (benches/lib/channel_fixed.spice at code 21 with the
mixer source and en high, one `op`), from a design-time deck that probes
`@n.xdut.xbias.<device>.nsg13_lv_*[vdss]` and the block's inner nodes. It runs on the
schematic only, so it is not kept with the project's benches. It was run through a copy of
signoff/orit.toml with that one bench added:
`signoff sim build/work-bias/margins.toml bias_margins --corner C --out build/work-bias/margins_before_C`
with the previous cells/bias.spice, and `... --out build/work-bias/margins_after_C` with the
present one.

## Margins at ss_cold and ff_hot

Margins in mV. The enable inverter and the power-down pulls are switches and are not listed.

| device | role | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
| --- | --- | --- | --- | --- | --- |
| xmnrefc | NMOS reference cascode | 50 | 73 | −138 | −133 |
| xmnref | NMOS reference mirror | 97 | 80 | 7 | 15 |
| xmnpc | PMOS reference sink cascode | −38 | 100 | 289 | 385 |
| xmnp | PMOS reference sink mirror | 91 | 81 | 65 | 80 |
| xmpprefc | PMOS reference cascode | 173 | 255 | −32 | 18 |
| xmppref | PMOS reference mirror | 124 | 59 | 44 | 15 |
| xmpotac | ib_ota cascode | 158 | 239 | 503 | 553 |
| xmpota | ib_ota mirror | 124 | 59 | 49 | 17 |
| xmpcmfbc | ib_cmfb cascode | 167 | 248 | 528 | 578 |
| xmpcmfb | ib_cmfb mirror | 124 | 59 | 50 | 17 |
| xmndacc | ib_dac cascode | 162 | 183 | 441 | 435 |
| xmndac | ib_dac mirror | 101 | 85 | 71 | 82 |

The same runs at the other corners give, as the least margin of any device but xmnrefc, and for
xmnrefc itself:

| corner | least, before | least, after | xmnrefc before | xmnrefc after |
| --- | --- | --- | --- | --- |
| tt | 73 (xmnref) | 39 (xmppref) | −37 | −25 |
| ss_hot | −91 (xmnpc) | 33 (xmnpc) | −104 | −93 |
| ff_cold | 79 (xmnref) | 40 (xmppref) | 2 | 14 |

So every device but xmnrefc is now saturated at all five corners, by 15 mV at the least
(ff_hot). That is under the 50 mV that the other blocks keep, and it cannot be raised much in
this topology, as the next section shows.

## What was changed

| device | before | after |
| --- | --- | --- |
| xrp | rppd 0.5/45 µm | rppd 0.5/23 µm |
| xrn | rppd 0.5/41 µm | rppd 0.5/40 µm |
| xmpprefc, xmpotac, xmpcmfbc | 32/1 µm, 8 fingers | 96/1 µm, 24 fingers |
| xmnrefc, xmnpc, xmndacc | 20/1 µm, 4 fingers | 24/0.5 µm, 6 fingers |

The mirrors, the switches and the ports are as before, and every output still mirrors iref one
to one.

xmnpc failed at 1.08 V because the whole PMOS branch stands on it. From vdd down, the PMOS
mirror's Vsg, the drop across xrp and the two NMOS devices must fit in 1.08 V, and at ss_hot
the 45 µm xrp left xmnpc −91 mV. Halving xrp lifts vcp by about 0.12 V, which gives xmnpc
33 mV at ss_hot and 100 mV at ss_cold. A smaller drop on xrp also gives the PMOS reference
cascode more Vsd (its Vsd is its Vsg less the xrp drop), which is what xmpprefc lacked at
ff_hot. Because the PMOS mirror and its cascode share the mirror's Vsg as well, the PMOS mirror
gets less in turn, so the cascodes went three times wider to lower their Vsg and keep the mirror
at 15 mV or more. The NMOS cascodes went shorter and wider for the same reason on the NMOS side,
and xrn was trimmed by 1 µm to balance xmnref against the others.

These sizes came from a search over the mirror and cascode sizes and both resistors, with the
block alone and loaded as in benches/bias_block.sp, at the five corners, taking the sizes that
maximised the least margin. The search plateaued at 14 to 17 mV, set by the hot corners.

## Why xmnrefc stays out of saturation

In the NMOS reference, vn is both xmnref's gate and xmnrefc's drain, so the two margins add up
to a fixed sum whatever xrn is:

margin(xmnref) + margin(xmnrefc) = Vgs(xmnref) − Vdsat(xmnref) − Vdsat(xmnrefc).

At ff_hot the long NMOS is nearly without threshold. A single-device operating point at 10 µA
with the kit's ff models at 125 C gives xmnref (24/8 µm) a Vgs of 0.257 V and a Vdsat of
0.215 V, and a cascode in weak inversion a Vdsat of no less than 0.147 V (80/1 µm), so the sum is
about −0.1 V. No lv NMOS size fixes that: the best mirror found, 6/8 µm, has Vgs − Vdsat of
0.125 V, still under the cascode's Vdsat. A level shift between xmnrefc's drain and vn would be
needed, but it would have to add about 0.2 V at ff_hot and nothing at ss_cold, where the output
mirror's drain must stay low enough for the ib_dac compliance under the DAC diode.

The circuit does not need xmnrefc saturated. It only passes the reference current into xmnref,
and xmnref itself stays saturated (15 mV at ff_hot). What its triode drop costs is accuracy.
xnref sits below the output mirrors' drains (0.232 V against 0.297 and 0.299 V at ff_hot after
the change), so every output carries a little more than iref. The bias block's own row measures
this: 1.92% at ff_hot and 0.19 to 0.70% at the other corners, against a 3% limit (see the note on
the bias layout). The block alone with the old sizes, in the same design-time search, gave 1.8
to 2.0% at ff_hot. The channel sees it as a 1.9% larger DAC step and span and about 2% more OTA
and CMFB bias, which the rows below absorb.

## The channel after the change

Each row that the change could move was run on the channel before and after, with the same
cells and the core extracted: `signoff sim signoff/orit.toml BENCH --corner C --out
build/work-bias/BENCH_C`, and the same with a copy of signoff/orit.toml that takes the previous
bias schematic. The start-up bench also runs its rows on 40 mismatch samples.

| bench, corner | figure | before | after | limit |
| --- | --- | --- | --- | --- |
| startup, ss_hot | settle_us, nominal | 1.018 | 1.045 | 2 |
| startup, ss_hot | settle_us, worst of 40 samples | 1.031 | 1.059 | 2 |
| startup, ss_hot | cm_error_mv, worst of 40 samples | 47.0 | 47.4 | 100 |
| ac, ss_hot | zt_db | 80.636 | 80.635 | 78 to 82 |
| ac, ss_hot | bw_mhz | 1.1282 | 1.1286 | 1 |
| noise, ff_hot | in_pa (pA/√Hz) | 5.4229 | 5.4226 | 6 |
| noise_codes, ff_hot | in_end_pa (pA/√Hz) | 5.6163 | 5.6158 | 6 |
| noise_codes, ss_hot | in_end_pa (pA/√Hz) | not run | 5.5166 | 6 |
| startup, ff_cold | settle_us, nominal | 0.636 | 0.663 | 2 |
| startup, ff_cold | settle_us, worst of 40 samples | 0.643 | 0.672 | 2 |
| startup, ff_cold | cm_error_mv, worst of 40 samples | 70.8 | 70.8 | 100 |

Start-up is about 27 ns slower because vcp now carries three times the cascode gate area, which
the power-down pull holds at vdd until en rises. The CM error moved by 0.4 mV at most, and
every other figure by under 0.1%. The other
channel rows (loop, hd3, the calibration transient and the mismatch rows for the model) were not
rerun for this change.

The output compliance sweeps of the earlier bias compliance note were made with older sizes and
were not repeated. In the channel runs above, the ib_ota and ib_cmfb cascodes keep 188 mV or
more and the ib_dac cascode 98 mV or more at every corner.

The channel's headroom table (doc/notes/channel-headroom.md, `make headroom`) gives the same
margins from the bias block's extraction inside the channel: at ff_hot, xmnrefc at −134 mV
and the PMOS mirrors, the PMOS reference cascode and xmnref at 16 to 18 mV, the same with the
channel drawn as one cell.
