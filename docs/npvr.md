# npvr datasheet

Figures from `tclsh clasp.tcl signoff npvr` on 2026-12-18: post-layout (netlist extracted from the GDS read back, with parasitic capacitance), each at the worst of the corners named. Limits are the specification's (CLASP study brief, binding and stretch rows of the specification).

| Parameter | Conditions | Min | Typ | Max | Value | Status |
|---|---|---|---|---|---|---|
| VREF | 27 C, 1.2 V, tt | | | | 0.7374 V | no limit (reported) |
| Supply current | 1.8 V, -40..125 C, tt/ff/ss/sf/fs |  | | 1e-6 A | 5.022e-07 A (fs) | met |
| Box-method temperature coefficient | 1.2 V, -40..125 C, tt/ff/ss/sf/fs |  | | 150 ppm/degC | 96.94 ppm/degC (fs) | met |
| Line sensitivity | 1.0..1.8 V, 27 C, tt/ff/ss/sf/fs |  | | 2 %/V | 0.2933 %/V (sf) | met |
| PSRR | VDD 1.0/1.2/1.8 V (the project's), 27 C, 1e6 Hz, load 4e-12 F, tt/ff/ss/sf/fs | 20 dB | |  | 30.45 dB (ss) | met |
| Start-up | 1.0 V, -40 and 125 C, load 4e-12 F (row 4's), final value the regulating state (continuation from 1.8 V), tt/ff/ss/sf/fs |  | | 200e-6 s | 4.886e-05 s (sf) | met |
| Area including capacitors | tt/ff/ss/sf/fs |  | | 0.012 mm2 | 0.01093 mm2 | met |
| Monte Carlo sigma(VREF)/VREF (stretch) | 1.0 V |  | | 1 % | not measured | not measured (stretch row: gates nothing) |
| Every Monte Carlo sample starts (stretch) |  | 100 % | |  | not measured | not measured (stretch row: gates nothing) |
| Worst Monte Carlo temperature coefficient (stretch) |  |  | | 150 ppm/degC | not measured | not measured (stretch row: gates nothing) |
| Operation at 0.8 V (stretch) | 0.8 V |  | | 0.8 V | 0.83 V (sf) | missed (stretch row: gates nothing) |
| PSRR at DC (stretch) | VDD 1.0/1.2/1.8 V (the project's), 27 C, read at 1 Hz | 10 dB | |  | 47.97 dB (sf) | met (stretch row: gates nothing) |

Rows not measured by this run stand on the unmet list (`tclsh clasp.tcl unmet`) with the reason: the Monte Carlo rows' command (mc) is not built yet.
