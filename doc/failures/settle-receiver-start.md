In the first settling run the PFD saw no first REF edge and pulled N1 down by 0.24 V before the loop recovered (typical, model in place of ring and divider). The receiver input node X of refrx starts at the inverter threshold, 0.53 V, so REF was already high when the first source edge arrived. Its coupling time constant R1 C1 is about 80 ns, so X would take several REF periods to centre, and the REF edge would move by tens of picoseconds meanwhile. The settling deck now starts X at its settled low level by .ic (0 V at typical), and REF rose cleanly on the first edge, about 220 ps after the source.
