The first drawn output buffer failed one rule in the kit's KLayout deck, EXTB.b (EXTBlock space or notch at least 0.31 um), twice: at (15, 27.3) and (19, 27.3). R5 stood 0.54 um above the two loads R3 and R4, which is enough for their poly and Metal1, but each rppd carries EXTBlock 0.61 um beyond its heads, so the blocks of R5 and of each load overlapped in x over 0.4 um and lay 0.18 um apart. R5 was raised by 0.2 um, which leaves 0.38 um between the blocks, and the buffer then passed DRC with LVS and extraction unchanged (9 devices, 31 fF of wiring).
