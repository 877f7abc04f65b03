With the GAIN segments of R1 next to N1, the charge that a 0.5 ns UP pulse put on N1 changed by only 1.78 to 1 from code 0 to code 7, against 2.3 to 1 in DC resistance, and the GAIN0 step moved it by 3% while the GAIN2 step moved it by 31% (scratch deck of the lpf with PFD-like drive, typical). R1 and its bypass switches form a distributed RC of a few ns, so a sub-ns pulse draws its charge through the part of R1 next to SW and hardly sees the far segments. The segments are now in reverse order, GAIN0 next to SW and GAIN2 next to N1, with lengths set by simulation rather than by resistance (7, 21 and 49 kOhm), and RU and RD were shortened to 29 kOhm. The same deck then gave 3.1 to 6.8 fC/ns from code 0 to 7, a span of 2.16 with steps of 1.04 to 1.16.
