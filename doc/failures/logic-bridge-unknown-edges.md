In the first logic bench run (typical, N = 26) the search stepped from band 4 to band 6, although band 4 ran 8% fast, and every window ended after half of its REF cycles. The adc_bridge between the model and ctrl had its two thresholds 0.2 V apart, so each REF and DIV edge passed through the unknown state, and Icarus took both the 0 to X and the X to 1 step as a rising edge. Both thresholds are now VDD/2, so the bridges never give X. The same run then kept band 3 with a count of 126 against the 126.0 that the ring table predicts, and locked 5.10 us after enable.
