The first settling runs with the fitted model stopped with "Timestep too small" at the start of the third or fourth falling REF edge (typical, 50 points a VCO cycle), with the step at 8.6e-24 s. The REF source was a PULSE and then a PWL, and each corner is a breakpoint. The least step that ngspice allows is 1e-11 of the largest step, which is only a few ulps of the time after about 30 ns, so a step clipped to a breakpoint came out below it and the run stopped. The settling deck now drives REF from a behavioural source with 100 ps tanh edges and no corners, and the same run went through all of its cycles. The transistor loop deck uses the same PULSE source with a step four times smaller, so it can meet this too.
