# Design file

design/integrator1.toml holds every size of the first integrator. The schematic generator, the layout scripts and the sizing benches read it through `dufringsizer.design.load`, so a size is written once.

Each block has its own section, with one inline table per device. The ring amplifier section `[ringamp]` describes one half, and both halves are drawn from it.

| Device kind | Entries | Keys | Unit |
|---|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | mn_reset, mp1, mn1, mp2, mn2, mp3, mn3 | w (total width), l | um |
| rppd | r_os, r_s, r_f | w and l of one straight segment, segments (count in series) | um |
| cap_cmim | c_c; cs, cu, ci of [capacitors] | w, l | um |

The `[capacitors]` section holds the first integrator's capacitors a half, each a square cap_cmim: Cs, one DAC1 unit Cu (31 of them a half) and Ci. `dufringsizer budget` writes it, with the offset capacitor C_C as `c_c` of `[ringamp]`, from the noise budget (noise budget notes). Cu is Cs / 32 times the loop's DAC1 gain and Ci is Cs / k1, both from `[loop]`. The loader checks the section when it is there.

The `[loop]` section holds the loop of the behavioural model: quantizer bits, OSR, clock, full scale, the coefficients k1 to k5, the instant at which the k5 branch samples u (in periods after instant n), the first integrator's feedback factor, the DAC1 gain and the reason for the choice. `dufringsizer coefficients --write` writes it, and dufringsizer.model checks it on loading.

An entry starting with `mn` is an nMOS and one starting with `mp` a pMOS. The finger count is not stored. It is derived by `dufringsizer.devices.mos_fingers`, which keeps every finger at or below 5 um and refuses a finger or length outside the lv model range. The range is checked on the size as written, and a total width that does not split into equal fingers on the 5 nm grid is refused with the two nearest totals that do, so the drawn width is always the width in the file (13.5 um is three fingers of 4.5 um, while 32 um would need seven fingers of 4.5714 um and is refused).

The loader refuses a missing file, a missing section, entry or key, an unknown entry or key, and any value that is not a positive number (a segment count must be a whole number of at least 1). Sections that the tool does not know yet are passed through unchecked.

After a change, regenerate the schematic and the netlist:

    .venv/bin/python -m dufringsizer.schematic --netlist
