With the threshold set by a 30 uA replica, div23_cml divided only up to 6 GHz in the div23_cml bench at the slow corner, and its MO pulse came out at 0.69 input periods. The replica ran at a tenth of the latch current density, so at 125 C its threshold sat 35 mV below the midpoint of the latch swing, and the MI input (0.3 V swing from the next cell's buffer) was left only 62 mV below it. L3 then steered its tail only partly and resolved slowly. The threshold is now the midpoint of the L4 outputs through two 20 k rhigh resistors, which follows the latch swing at every corner, and the output buffers swing 0.4 V. The same bench at the slow corner then reached 7 GHz with the latch currents unchanged.
