While the leaf schematics were redrawn as wired diagrams, three first drafts netlisted with two nets joined: in div23_cml q2n was tied to MIN, in lpf the gate of MDP was tied to GAIN0, and in pfd CW8 sat between DN and DNB instead of DN and VSS. xschem connects a pin or a wire end that lies anywhere along another wire, not only at its ends. The MIN port had been placed on the route from the second latch to the third, the GAIN0 port on the gate pin of MDP, and the ground stub of CW8 ran through the end of the DNB wire. The port, the switch pair and the output stage were moved apart. Every redrawn cell was then netlisted and compared with its netlist from before the redraw, device line by device line and with netgen, and all thirteen matched.
