| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First OTA DC gain with its integrator load (X) | at least 60 | 67.528 | dB | ss_hot | 67.528 | 68.5 | met on the schematic |
| First integrator settling to 0.05% after a full-scale feedback step (X) | at most 80 | 64.763 | ns | ss_hot | 43.9 | 64.763 | met on the schematic |
| Input offset after the start-up search, 40 mismatch samples (M) | at most 1.5 | 0.964 | mV | ss_cold sample 2 | 0.1207 | 0.964 | not measured |
| Input offset before trim, reported (T) | no limit | 5.73 | mV | ff_cold sample 1 | -1.26 | 5.73 | measured on the schematic (stretch) |
| Model against transistors on the weighted mean, 0.3 V DC at mid-code (M, T) | at most 0.5 | 0.0481 | %FS | ff_cold | 0 | 0.0481 | met on the schematic |
| SNDR in 20 kHz at -4 dBFS (M) | at least 81 | 83.01 | dB | ss_hot | 83.01 | 83.96 | met on the schematic (stretch) |
| NTF peak gain from extracted-integrator coefficients (X) | at most 2.2 | 2.019 |  | ss_cold | 1.971 | 2.019 | met on the schematic (stretch) |
| Start-up logic bench failures around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 | 20.692 | ns | tt | 20.692 | 20.692 | met |
| Bitstream mean with cal = 1 at code 0, near -1.72 % (T) | -2.6 to -0.8 | -1.59 | %FS | tt | -1.59 | -1.59 | met on the schematic |
| Worst distance of a Cs1 bottom plate from vcm as Cs1 is sampled with cal = 1, nominal (T) | at most 0.1 | 0.044 | mV | ss_cold | 0.044 | 0.044 | met on the schematic |
| Bitstream mean with cal = 1 at code 31, near +1.72 % (T) | 0.8 to 2.6 | 2.5 | %FS | ss_hot | 0.95 | 2.5 | met on the schematic |
