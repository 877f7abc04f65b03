The falling edge of MI2 comes about 80 ps later than its rising edge, mostly because QMB of the M flop in div23_tspc rises through the precharge side (YM discharged through a two-device stack whose upper gate XM has shared its charge down to about 0.8 V). Doubling that stack to 2 um and widening the QMB pull-up to 3 um gained 14 ps on the falling path at the slow and cold crossing but lost 17 ps on the rising path, because QMB then carried more drain capacitance. The change was taken back, and the TSPC cell is unchanged.
