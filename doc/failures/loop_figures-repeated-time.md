The wrdata reader first refused every file in which two rows carry the same time, and a real ngspice file has such rows. In a 410 ns transient with 1.7 ps steps and pulse sources (synthetic loop waveforms, typical, outside the sign-off command) ngspice wrote 41 repeated rows, at breakpoints and where two points closer than 1 fs print alike in 8 digits. The reader now keeps the last row of a run of equal times and still fails when time goes backwards. The case tests/cases/repeated_time.data covers it, and loop_figures then read the same file and printed all seven figures (spur_dbc -40.0 for a set -40 dBc modulation).
