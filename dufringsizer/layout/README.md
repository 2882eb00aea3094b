# Layout primitives

We draw every device of the ring amplifier and the integrator with our own klayout.db code on IHP SG13G2. Each primitive draws straight into a given cell at an origin in um, keeps every coordinate on the 5 nm grid and returns its ports as Metal boxes, so a block script can route to them and label them. Layer numbers come from the kit's sg13g2.lyp and every rule value sits once in `tech.RULES`, named as in the kit's DRC documentation.

## Devices

| Function | Draws | Ports |
|---|---|---|
| `mos(cell, kind, w, l, origin, gate)` | sg13_lv_nmos or sg13_lv_pmos (`kind` "nmos" or "pmos"), w total, gate contacts "top", "bottom" or "both" | G on Metal1, S on Metal1 (Metal2 with "both"), D on Metal2 |
| `tap(cell, kind, box)` | a ptap or ntap over a box | returns the Metal1 box |
| `guard_ring(cell, kind, inner, width, well)` | a closed ptap or ntap ring whose inner edge is `inner` | `GuardRing.port` (the bottom side on Metal1) |
| `rppd(cell, w, l, origin)` | one straight rppd | PLUS (bottom head), MINUS (top head) on Metal1 |
| `rppd_chain(cell, w, l, segments, origin, space)` | straight rppd segments in series, joined by Metal1 at alternate ends | PLUS, MINUS on Metal1 |
| `cap_cmim(cell, w, l, origin)` | MIM between a Metal5 bottom plate and a TopMetal1 top plate, joined through Vmim | PLUS on TopMetal1, MINUS on the Metal5 margin |
| `via_stack(cell, box, bottom, top)` | metal on every level from `bottom` to `top` with Cont, Via1 to Via4 and TopVia1 arrays sized to the box | returns {metal: box} |
| `label(cell, metal, text, box)` | a pin box (box in um) on the metal's pin purpose (2) and the text on its text purpose (25) | refuses a box that is not wholly on drawn metal |

An nMOS in its substrate ring, for example:

```python
from dufringsizer.layout import guard_ring, label, mos, new_layout

layout = new_layout()
cell = layout.create_cell("half")
device = mos(cell, "nmos", 12.0, 0.5, origin=(0.0, 0.0), gate="top")  # ng = 3, 4 um fingers
ring = guard_ring(cell, "ptap", (-0.5, -0.8, 3.45, 4.9))
metal, box = device.ports["D"]
label(cell, metal, "OUT", box)
```

`mos` takes ng and the finger width from `devices.mos_fingers`, so fingers are at most 5 um and a schematic can take the same figures from the same function. The kit's netlist convention writes `w` as the total width with `ng` beside it. Magic extracts one device a finger with the finger's width, and signoff merges the parallel fingers before it compares, so a schematic line `w=12u l=0.5u ng=3` matches three extracted 4 um fingers. `gate_sizes(cell)` reads every gate back as GatPoly over Activ.

The MOS has contacted source and drain columns between the gates. Each column carries a 0.21 um Metal1 strip, so a Via1 fits on it. Drains are joined by a Metal2 bar over the device. Sources go to a Metal1 strap on the side away from the gate bar, or with gate "both" to a second Metal2 bar. A pMOS gets pSD 0.3 um beyond its Activ (pSD.i) and NWell 0.31 um beyond it (NW.c). Its bulk must be tied by an ntap, and its source must be joined to the supply in metal, because signoff treats a source fed only through the well as open.

The rppd body is drawn on PolyRes and its heads on GatPoly, under SalBlock over the body and pSD and EXTBlock over body and heads. Magic reads a resistor only under EXTBlock (111/0), so we always draw it. The contacts are square cuts (no ContBar), so Magic's own generator would match with `bar 0`. The extracted l is the SalBlock length and w the poly width. Segments of a chain share one SalBlock, pSD and EXTBlock, and signoff adds up series segments of equal w before it compares, so the schematic may give the chain as one device or as its segments.

## Guard rings

A ring is the outer box less the inner box on Activ and on Metal1, with contacts on all four sides, so it is one closed loop by construction. `ring_closed(region)` is true when a region merges into exactly one polygon with exactly one hole. The tests remove each side and a 5 nm slot in turn, and `ring_closed` must report the ring as open each time. An ntap ring gets NWell 0.24 um beyond the ring (NW.e), solid over all it encloses unless `well="ring"`. A ptap ring gets pSD 0.03 um around it (pSD.c1). The test cells keep 0.5 um between a device's extent and the ring's inner edge, which clears pSD.j (0.3 um) and M1.b.

## Rules that set the geometry

| Rule | Value (um) | Used for |
|---|---|---|
| Cnt.a, Cnt.b, Cnt.b1 | 0.16, 0.18, 0.20 | contact size and pitch (0.20 in arrays over 4 x 4) |
| Cnt.c, Cnt.d | 0.07 | Activ and GatPoly around a contact |
| Cnt.e | 0.14 | gate contact to Activ |
| Cnt.f | 0.11 | source/drain contact to gate, so inner columns are 0.38 and outer ones 0.34 |
| Gat.c, Gat.d | 0.18, 0.07 | gate end cap, gate bar to Activ |
| M1.b, M1.c1, M1.d | 0.18, 0.05, 0.09 um2 | strip to bar space, contact end cap, smallest Metal1 |
| V1.a, V1.b, V1.b1, V1.c, V1.c1 | 0.19, 0.22, 0.29, 0.01, 0.05 | Via1 to Via4 (same values for Via2 to Via4) |
| M2.c1, M2.d | 0.05, 0.144 um2 | Metal2 bar ends and area |
| TV1.a, TV1.b, TV1.c, TV1.d, TM1.a | 0.42, 0.42, 0.10, 0.42, 1.64 | TopVia1 and TopMetal1 in a stack |
| pSD.c, pSD.i, pSD.c1 | 0.18, 0.30, 0.03 | pMOS and ptap implant |
| NW.c, NW.e | 0.31, 0.24 | NWell around pMOS Activ and around an ntap |
| Rppd.a, Rppd.b, Rppd.c, Rppd.e | 0.5, 0.18, 0.2, 0.5 | rppd width, pSD around poly, contact exactly 0.2 from SalBlock, length |
| Sal.c | 0.2 | SalBlock beyond the resistor poly |
| MIM.a, MIM.c, MIM.d, MIM.f, MIM.g | 1.14, 0.6, 0.36, 1.3 um2, 5625 um2 | MIM size, Metal5 around it, Vmim inset, area range |

Vmim cuts are 0.42 um at a 0.84 um space, as the kit's cap_cmim places them.

## Test cells

`python -m dufringsizer.layout.testcells build` writes build/gds/prim_*.gds (one top cell each, named as the file) and copies the hand-written schematics from this folder to build/netlist/.

| Cell | Holds | Ports |
|---|---|---|
| prim_nmos | nMOS 12/0.5 (ng 3, gate top) and 1/0.13 (gate bottom) in one ptap ring, sources on the ring | D1 G1 D2 G2 VSS |
| prim_pmos | pMOS 12/0.5 (gate top) and 1/0.13 (gate both, source on Metal2) in one ntap ring | D1 G1 D2 G2 VDD |
| prim_taps | nMOS 1/0.13 in a ptap ring, pMOS 2/0.13 in an ntap ring, a 2 x 2 um stack from Metal1 to TopMetal1 on the ptap ring, one lone tap of each kind | DN GN DP GP VDD VSS |
| prim_rppd | rppd 0.5/5 and a chain of five 0.5/10 segments in a ptap ring | RA RB CA CB VSS |
| prim_cmim | cap_cmim 20 x 20 um | TOP BOT |

In prim_taps, VSS is labelled only on the stack's TopMetal1, so LVS finds the nMOS bulk on VSS only through every via level.

`signoff run signoff/integrator1.toml --only drc,lvs,pex` passed all five cells in drc, lvs and pex, in 7.5 to 11 s a run (wall time). The build takes 0.03 s in Python and about 0.2 s with the interpreter's start. Magic's extraction gave these wiring figures:

| Cell | wiring_fF | area_um2 |
|---|---|---|
| prim_nmos | 3.09 | 42.1 |
| prim_pmos | 4.01 | 53.4 |
| prim_taps | 1.78 | 82.7 |
| prim_rppd | 8.01 | 135.5 |
| prim_cmim | 9.99 | 449.4 |

## Limits

- A finger under 0.30 um is refused, because the primitive has no dogbone and the finger must hold a contact (2 Cnt.c + Cnt.a). The models go down to 0.15 um.
- Gate "both" needs two Metal2 rows on the source and drain strips, so the strips grow past Activ on narrow fingers and the gate bars move out with them.
- Magic puts each rppd body's capacitance on a node of its own (Rfloat in the extracted netlist), not on the resistor's ends.
- cap_cmim draws no slits. The kit asks for slits in plates wider than 30 um (Slt.c), and only the 20 x 20 um cell has been through DRC.

## Ring amplifier layout

`python -m dufringsizer.layout.ringamp --design design/integrator1.toml --out build/gds/ringamp.gds` draws the pseudo-differential ring amplifier from the [ringamp] section of the design file. The p half is drawn once in the subcell `ringamp_half` and placed again in the top cell `ringamp` mirrored about x = 0. The top cell holds what the halves share: the two stage 1 rings, the supply straps, the phir and cm links, the ring around the capacitors and the port labels. Every position follows from the bounding boxes of the primitives, which the script first draws at the origin of a scratch cell, so a new size set needs no edit.

The two C_C plates sit side by side at the bottom. Above them a band holds the transistor core at the centre and one resistor ring per half at each side, with r_os, r_s and r_f side by side from the core outwards. The core has three rows:

- the pMOS row, gate contacts on top, with sources tied down to their rings and the vdd strap under the rings
- a channel of Metal3 tracks, one row each for ap, bp, cpp, cnp and outp, with a spare row between ap and bp
- the nMOS row, gate contacts at the bottom facing the channel, with sources tied up to their rings and the vss strap over them

mp1 of both halves shares one ntap ring and mn1 of both halves one ptap ring at the centre. mp2 and mp3 sit in an ntap ring, and mn_reset, mn2 and mn3 in a ptap ring, one of each per half. Every transistor has a drain lane on its outer side, where the drain bar is carried out on Metal2. pMOS gates and drains rise to the tracks on Metal2, nMOS gates and drains drop to them on Metal4, so the two rows never share a layer in the channel. Resistor ends bound for the channel climb on Metal2 with no Metal3 at the head, because a track may cross a chain at the height of a head.

The top plate (ap) leaves through a TopMetal1 tab over the Metal5 margin to a stack down to Metal4, and the column climbs in the well gap beside the stage 1 ring, away from the drains of mp1. mn_reset has its gate on top, so phir runs on Metal3 above the vss strap, away from ap. The inp end of r_f reaches the bottom plate on Metal5. cm joins the cm ends of r_s and r_f of both halves on Metal3 below the band. The capacitor ring is as wide as the band and reaches vss through Metal1 blocks up to the resistor rings.

| Port | Metal | Place |
|---|---|---|
| inp, inn | Metal5 | drop from r_f onto the bottom plate |
| outp, outn | Metal3 | outp track at the r_s end |
| phir | Metal3 | link above the vss strap, at x = 0 |
| vdd | Metal1 | strap under the pMOS rings |
| vss | Metal1 | strap over the nMOS rings |

A one-segment chain has both ends in one column. The end whose column would pass the other head steps aside by one track pitch before it climbs. Vias of one net that fall closer than a pitch on a track share one via box.

### Results

With the sizes in design/integrator1.toml, the build prints a bounding box of 126.44 x 117.88 um (14905 um2, `ringamp.area_um2` in signoff) and takes 0.08 s in Python, 0.3 s with the interpreter's start. `signoff run signoff/integrator1.toml --only drc,lvs,pex` reported for ringamp:

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 98 devices and 7 ports match |
| pex | 627.4 fF and 0 resistors of wiring |

Of the 627.4 fF, 476.6 fF touches the unnamed inner nodes of the resistor chains. On ap the largest couplings in that netlist were 8.3 fF to vss, 4.9 fF to inp (in parallel with C_C), 2.9 fF to an across the gap between the top plates, 1.2 fF to bp (mostly the gate poly beside the drain strips of mp1 and mn1), 0.49 fF to outp and 0.03 fF to phir.

Three further size sets, run through `signoff run --only drc,lvs,pex` with a scratch configuration under build/ that pointed at their layouts and netlists, passed drc and lvs. Between them they had one-segment and odd chains, 1 to 10 fingers, and plates of 20 x 20, 75 x 75 and 40 x 90 um.

### Ring amplifier limits

- A finger under 0.64 um holds one contact, so `mos` lengthens its source and drain strips until they meet M1.d. tests/cases/ringamp_narrow.toml (mn_reset 0.635/0.13) keeps that case in the tests, and a size set with 0.5 um stage 3 and reset fingers passed drc and lvs through a scratch configuration under build/.
- The plates draw no slits. The kit deck checks only that no slit lies on MIM, and a 75 x 75 um plate passed drc.
- The cell is not density filled, and antenna rules are not run.
