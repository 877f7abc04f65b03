The first CI run of the loop bench stopped at every corner with "unknown subckt ... sg13g2_buf_2". The divider's DIV flip-flop, OR gate and buffer are kit cells placed in spice/mmd.spice, which is a level above the leaf cells, and the sign-off command writes into the bench's netlist only the kit cells that the listed leaf cells use. `make bench` had hidden this because it includes the whole kit library. The loop bench now includes the kit's standard-cell netlist after the sign-off netlist; the cells that both define are only redefined, which ngspice ignores with a warning.
