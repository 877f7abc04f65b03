The first lock deck of the model bench put the transistor PFD, pulse generator, filter and v2i around the fitted oscillator and ran ctrl through d_cosim. At typical (N = 26, with band frequencies taken from the logic bench and divider phases set by hand) the first 1 µs took 452 s of CPU, with about 280 accepted time points a reference period, so a run from enable to lock at 5 to 10 µs would cost about 40 to 75 minutes against the 15 minutes that the model bench may take at each corner. The lock deck now uses the per-period model that the filter deck fits (node-1 rates, P2 and P3 shares, reset overlap) with a behavioural tristate PFD, and a run to lock takes about 13 s of CPU. Measuring W from the pfd deck was also dropped, because its window search had used over 200 s of CPU when it was stopped.
