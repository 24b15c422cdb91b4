| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rejection at DC | at least 30 | 25.5 | dB | ss_cold | 25.5 | 41.25 | missed on the schematic |
| CLK swing | at least 90 | 88.5 | % | ff_hot | 88.5 | 95.5 | missed on the schematic |
| Leeson estimate at 1 MHz | at most -95 |  | dBc/Hz |  |  |  | not measured (stretch) |
| supply current | at most 5 | 3.6691 | mA | tt | 3.6691 | 3.6691 | met on the schematic |
| rejection at DC at both supply ends | at least 30 | 31.5 | dB | ss_cold vdd=1.14 | 31.5 | 64.25 | met on the schematic |
| duty under mismatch | at least 40, at most 60 | 54.25 | % | ss_cold sample 2 | 48.5 | 54.25 | met on the schematic |
| a \| row that only the run has | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met on the schematic |
