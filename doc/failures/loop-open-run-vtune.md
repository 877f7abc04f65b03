The first open-loop runs at slow read the whole IP far slower than the band deck predicted: -17605 ppm with C3 at 0.4132 V and -16684 ppm with C3 at 0.4151 V, with VTUNE averaging 15 mV below C3 over the timed DIV period, where the same run at typical held VTUNE 1.6 mV above C3. One step along the band deck's slope from there put the lock voltage at 0.4506 V, where the earlier whole-IP search had found 0.4275 V (+398 ppm).

A short run of the same deck that kept the filter nodes (slow, 14 ns, scratch run) showed the cause. VTUNE fell from 0.4151 to 0.3947 V within 50 ps of t = 0 and to 0.3728 V after 2 ns, while ITUNE rose from 0.777 to 0.949 V. The operating point held every node of the partial solutions by .ic but the filter's, and the IP-without-divider deck had solved its plain operating point with VTUNE at 1.10 V, so the v2i was held at the bias of another VTUNE. Released at t = 0, the v2i swung to its own bias and kicked the floating VTUNE 42 mV down through its gate. The P2 and P3 pulses then shared the step with N1 and C3 over the first periods.

The holds and hints now leave out the v2i and ITUNE as well as the filter, and the transistor runs leave them out of the open-loop run's operating point too, because they start at another VTUNE. The band decks now also measure the kept band 0.1 V below VREG/2, and the first voltage and the model's tuning law take the shape of the parabola through the three points.
