The next cml2cmos turned the PMOS pair currents into 0 to 1 V on rppd loads and sliced them with thin-oxide inverters. It met the pulse width at typical (11 ps of error on a 0.5 ns pulse) but not at the crossings: the cml2cmos bench gave 114 ps with fast passives and slow MOS at 125 C and -43 ps at the slow corner at -40 C. The inverter threshold moved with the MOS corner while the load swing moved with the resistors, and at the first crossing the swing (0.63 V peak) barely passed the threshold. The pair now feeds two thin-oxide NMOS diodes, and the two currents are compared at one node (an NMOS mirror pulls down, an NMOS and PMOS mirror pair pushes up), so the output flips where the currents cross. The PMOS output device is 15% wider than its diode to even out the extra mirror pole. The same bench then gave -26 to +24 ps of width error at the three corners and the four crossings.
