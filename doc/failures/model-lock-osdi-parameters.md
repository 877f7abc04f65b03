The first lock deck gave the fitted values of vcoband on its N instance line, and ngspice refused the line with "unknown parameter (f0)". An OSDI device takes its parameters from its .model card, as the loop bench's oscillator does, so the deck now sets them there.
