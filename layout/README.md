# Layout of ldo_core

ldo_core is the fast path of the regulator: the buffer with its gain divider, the FVF stage and the fast pass section. It is drawn by Python scripts that place shapes directly with klayout.db, with hand-placed devices and hand-assigned wires. signoff is the only DRC, LVS and extraction judge. GDS and extraction output live under build/ and are never committed.

| command | what it writes |
|---|---|
| `python3 layout/core.py build/ldo_core.gds` | the top cell ldo_core, checked by signoff/core.toml |
| `python3 layout/fast.py build/scratch/fast.gds` | the fast section alone as cell ldo_pass_fast, with ports vdd, gf and vout |
| `python3 layout/samples.py` | the check cells of devices.py and two scratch configurations, all in build/scratch/samples |
| `python3 layout/picture.py build/ldo_core.gds doc/ldo_core_layout.png` | the layout picture in doc/ |

All coordinates are in um on a 5 nm grid, and the database unit is 1 nm.

## Top cell

ldo_core is 138.81 x 68.00 um (9439 um^2). core.py places the fast section at the origin and each other part in a region of its own, then labels the ports. A part is the module layout/NAME.py with a function `draw(layout, region, terminals)` that returns a `devices.Part` drawn in ldo_core's coordinates. `terminals` holds the terminals of the parts placed before it, keyed by net name, so the part can run its own wires to them. core.py stops with an error when a part leaves its region. A module that is not written yet leaves its region empty.

| part | module | region (x1, y1, x2, y2) | contents |
|---|---|---|---|
| fast | fast.py | (-1.88, -6.26, 36.58, 15.5) | ldo_pass_fast |
| buffer | buffer.py | (-30, -90, 45, -12) | ldo_buffer with its gain divider and capacitors |
| fvf | fvf.py | (-200, -11, -35, 20) | ldo_fvf |
| coupling | coupling.py | (-70, -45, -35, -11) | XCC, the 30 x 30 um coupling capacitor from x to xb |

The buffer lies below the fast section so that it can reach both gf at the left end of the gate strap and gfs at the right end. The FVF lies left of the fast section with its vdd level with the fast section's source rail. XCC is placed below the FVF and left of the buffer's input pads, with the tab of its bottom plate facing the buffer. x drops about 2.5 um in met4 from the FVF's met3 exit onto the corner of the top plate, and the tab runs straight in met3 onto the buffer's xb pad, which starts the xb track to the gates of both input pairs. No other wire runs over or under the plates. The FVF's links for enn and vss reach the buffer in met2 and cross the xb wire beside the buffer's edge. Extracted, x has 30 fF of wiring capacitance to other nets and 79 fF more to xb, in parallel with XCC.

Each port of ldo_core is labelled on the first terminal of that name, in the order fast, buffer, fvf, coupling, that lies on met1, met3 or met4. A part names its terminals after the nets of spice/ldo_core.spice. Wires that a part runs to earlier parts leave its region, so they come as a separate cell (`links`) that core.py places without the region check. Each part keeps its device sizes in one table at its top, as in the netlist, and computes the placement from the drawn extents, so a size change is an edit to the table and to the netlist, which LVS holds together.

The buffer has a row of PMOS over a channel of met2 tracks, one per net, over a row of NMOS, with the input pairs interdigitated with end dummies, the mirrors side by side with dummies, the divider as six 0.35 um segments side by side and the divider capacitors beside it. The clamp XM29, an nfet_01v8, sits in the PMOS row between the input pair and the tail, outside the n-well, with its vdd terminal drawn as the source on the vdd bar. Its ptap below the gate has no metal and reaches vss through the substrate and the NMOS row's taps. The FVF has a PMOS row (the common gate beside its vb replica in one vsns well, M_PSR in its own well beside the XMPR replica, R_x and R_D interleaved as 0.69 um segments, the enable switch in the vdd well) over an NMOS mirror row with the sink beside the bias diode. Three met1 lanes between the rows take vbg, gpsr (the gate of M_PSR) and ib_psr (the gate and drain of XMPR) to ports at the left edge. Matched devices use equal finger widths, so the drawn finger count can differ from nf in the netlist, which LVS does not compare.

## Fast section

The fast section is one pfet_01v8 of 80 fingers of 5 um at L = 0.15 um, which Magic extracts as 80 devices and signoff merges into w = 400. The diffusion is 34.70 x 5.0 um and the whole section is 38.46 x 21.76 um. Its body is tied by an ntap strip under the source rail, 0.5 um above the diffusion, so every p-diffusion is within 5.5 um of the tap.

| terminal | layer | box | function |
|---|---|---|---|
| vdd | met3 | (0.02, 5.5) to (34.68, 15.5) | source and body rail, 10 um tall, fed from the met1 rail by via1 and via2 arrays |
| vout | met3 | (0.02, -6.26) to (34.68, 4.74) | drain rail, 11 um tall, over the met2 drain band and the gate strap |
| gf | met1 | (-1.88, -2.03) to (-0.38, -0.3) | gate feed, joined to the left end of the gate strap |
| gfs | met1 | (35.08, -2.03) to (36.58, -0.3) | sense pad 0.6 um beyond the right end of the gate strap, not joined to it |

gf and gfs are joined only at the level above ldo_core. Each source column carries at most 0.25 mA at 10 mA, which is 0.96 mA/um in its 0.26 um of met1 where it meets the rail. The drain columns hand their current to the met2 band through via1 along their whole length.

## devices.py

Every drawing function returns a `Part`, whose `cell` is a new cell and whose `terminals` map a name to a list of (layer, DBox) in the cell's coordinates. `place(parent, part, x, y, rotation, mirror)` inserts the cell and returns a `Placed`, whose terminals are moved into the parent's coordinates and whose `placed["name"]` gives the first box.

| function | draws | terminals |
|---|---|---|
| `mos(layout, name, kind, w, l, nf, dummies, taps, body_is_source, rail)` | finger array of nfet_01v8, pfet_01v8, nfet_01v8_lvt or pfet_01v8_lvt, w per finger | g (met1), s (met1), d (met2), b (met1, one per tap strip) |
| `tap(layout, name, length, kind)` | stand-alone ntap ("n", with its n-well) or ptap ("p") strip, 0.34 um tall | b (met1) |
| `tap_strip(part, x1, y1, x2, kind)` | the same strip inside an existing part | b (met1) |
| `res_high_po(layout, name, w, l, segments, space)` | res_high_po of equal straight segments of length l, joined in series by met1 at alternate ends | a, b (met1) |
| `cap_mim(layout, name, w, l, tab)` | cap_mim_m3_1 with capm w x l and a met3 tab below the bottom plate | top (met4), bottom (met3) |
| `via_stack(layout, cell, box, bottom, top)` | metal on every level from bottom to top over box, with full cut arrays between | none |
| `cut_array(layout, cell, cut, box)` | one array of mcon, via, via2 or via3 centred in box | none |
| `port(layout, cell, layer, box, name)` | box on the metal, the same box on its pin layer (NN/16) and a text on NN/5 | none |

### MOS finger array

The diffusion runs from x = 0, with the fingers along x and the gate width w along y. Outer source and drain regions are 0.29 um wide and shared ones 0.28 um, so the gate pitch is L + 0.28. Column k (source for even k, drain for odd k) is centred at 0.15 + k (L + 0.28). Each column has licons at 0.34 pitch, an li strip, mcons at 0.36 pitch and a met1 strip 0.26 um wide, wide enough for via1. The contact rows follow layout-notes, and the licon row of the gates sits in a poly bar 0.27 um tall below the diffusion.

| item | place |
|---|---|
| gate strap g | met1 over the licon row of the gates, 0.23 um tall, at least 0.4 um long |
| source rail s | met1 from w + 0.3 up, `rail` um tall (0.5 by default), joining every source column |
| drain band d | met2 over the diffusion, joined to every drain column by a column of via1 at 0.32 pitch |
| top tap | at least 0.5 um above the diffusion. With `body_is_source` it lies under the source rail, which grows to cover it |
| bottom tap | 0.35 um below the poly bar |
| implants | psdm or nsdm is the diffusion grown 0.125, lvtn the diffusion grown 0.18, nwell the p-diffusion and its ntaps grown 0.18 |

`taps` takes "top" and "bottom". A horizontal strip as long as the device keeps every diffusion within 15 um of it for w up to 13 um (LU.2 and LU.3), so use both strips above that. With `dummies`, one dummy gate is added at each end and the poly bar moves to 0.34 um below the diffusion. Each dummy gate rises to a poly pad above the diffusion, contacted to the source rail. With odd nf the right dummy ends on a drain column, so its pad is tied in li to that drain instead. Both dummies then have all their terminals on one net, and signoff's LVS drops them. Devices whose wells are on different nets need 1.27 um between n-wells, which the caller must keep.

### Resistor and capacitor

A res_high_po segment is a poly strip w wide and 2.16 + l + 2.16 long along y, with the 66/13 marker over the middle l. Each head has licon slots 0.19 x 2.0 at 0.08 um from the end (one slot for w = 0.35 and 0.69, two for 1.41), li and met1 over them. One box each of rpm, psdm and npc covers the string, the poly grown 0.2 and at least 1.27 um wide. Segments sit at a pitch of w + 0.6. Magic extracts one resistor per segment with l equal to the marker length, and LVS merges the series string. The substrate terminal of the schematic's resistor is matched by a ptap labelled with the ground net.

The MIM capacitor has capm exactly w x l, met3 grown 0.14 around it, met4 equal to capm and via3 squares of 0.2 at 0.4 pitch at least 0.2 inside the capm edge. Other met3 must stay 1.34 um from capm and other bottom plates 1.2 um from this one.

## Checks

`python3 layout/samples.py` writes every check cell with its schematic into build/scratch/samples, together with samples.toml and fast.toml. Both were run with `signoff run build/scratch/samples/samples.toml --only drc,lvs,pex` and `signoff run build/scratch/samples/fast.toml --only drc,lvs,pex`. Every cell below had zero DRC errors in the KLayout deck and in Magic's full rules, matched in LVS and was extracted.

| cell | contents | schematic |
|---|---|---|
| ldo_pass_fast | the fast section of fast.py | spice/ldo_pass_fast.spice, w=400 l=0.15 nf=80 |
| sample_nfet_lvt | nfet_01v8_lvt 2 x 1/0.5 with top and bottom ptaps, body on its own net | w=2 l=0.5 nf=2 |
| sample_pfet_lvt_dummies | pfet_01v8_lvt 3 x 2/0.35 with dummies (odd nf), body on its own ntap, source taken to met4 by via_stack | w=6 l=0.35 nf=3 |
| sample_nfet_body_source | nfet_01v8 4 x 2/1 with dummies, body on the source | w=8 l=1 nf=4 |
| sample_nfet_narrow | nfet_01v8 1 x 0.42/0.15 | w=0.42 l=0.15 |
| sample_pfet_long | pfet_01v8 1 x 0.42/4 with dummies, body on the source | w=0.42 l=4 |
| sample_res_0p35 | res_high_po 2 segments of 0.35 x 10 with a ptap | w=0.35 l=20 |
| sample_res_0p69 | res_high_po 2 segments of 0.69 x 8 with a ptap | w=0.69 l=16 |
| sample_res_1p41 | res_high_po 2 segments of 1.41 x 5 with a ptap | w=1.41 l=10 |
| sample_mim | cap_mim_m3_1 10 x 10 | w=10 l=10 |
| sample_mim_lead | the same with a met4 lead leaving the top plate | w=10 l=10 |

The planted fault tests/faults/fast_finger.patch sets 79 fingers in fast.py. Applied to a copy of the project, it leaves DRC clean and fails LVS of ldo_pass_fast with W=400 in the schematic against W=395 in the layout. In signoff/core.toml the fault runs on the whole ldo_core, where it fails LVS the same way.

Not tried: bent resistors, segments near 200 um, MIM above 20 x 20, density, parasitics = "rc", the lef check.

## Layers

| layer | GDS | layer | GDS |
|---|---|---|---|
| nwell | 64/20 | met1, via | 68/20, 68/44 |
| diff, tap | 65/20, 65/44 | met2, via2 | 69/20, 69/44 |
| poly, licon | 66/20, 66/44 | met3, via3 | 70/20, 70/44 |
| poly resistor marker | 66/13 | met4 | 71/20 |
| li, mcon | 67/20, 67/44 | capm | 89/44 |
| nsdm, psdm | 93/44, 94/20 | rpm | 86/20 |
| npc | 95/20 | lvtn | 125/44 |

Ports add the pin layer NN/16 and the text layer NN/5 of their metal. The fast section uses nwell, diff, tap, poly, licon, li, mcon, met1 to met3 with their vias, nsdm, psdm and npc, with ports on 68/16, 68/5, 70/16 and 70/5.
