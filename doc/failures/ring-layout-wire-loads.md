The first LVS run of the drawn ring stopped before comparing anything: "the schematic holds ideal elements, which can't be drawn: XCW1, XCW2, ...". These are the schematic's estimated wire loads (cparasitic, 10 fF on each output), which no layout can match. They stay in xschem/ring.sch as long as the other benches simulate the schematic ring. `make layout` writes build/layout/ring.spice, the ring netlist without its cparasitic lines, and signoff/ring.toml matches the layout against that netlist. Its extraction then stands in for the estimates.
