# gmcell: trip points of the CMFF devices

The plan put the sense and diode inverters at L = 1 um and the main and injection inverters at L_main. At 1.15 V the 1 um inverters trip 25 to 35 mV above the 2 um ones, for any practical Wp/Wn. The cell's static common-mode current is g_main (Vt_main - Vt_sense) - g_inject (Vt_diode - Vt_inject), which came to about 4 uA a side, and it moved each node's common mode by about 160 mV against its cmquad. Sense and diode at L = 4 um with injection at 2 um were worse still (85 to 93% common-mode error), for the same reason.

Every inverter of the cell is therefore built from one unit device pair (nfet_01v8_lvt 1/2 um, pfet_01v8_lvt 4/2 um), repeated for the size, so that all trip points and all ratios agree over the corners.

A single nfet_01v8_lvt of W = 4 um, nf = 4 and L = 2 um stops ngspice: the model bin for W 3 to 5 um and L 1 to 2 um has a negative Dsub and Vsat at that size. Separate 1 um devices avoid that bin.

With CMFF, the cell's common-mode current barely depends on its common mode, so the voltage where it is zero is set by offsets and gds and moves by 100 mV for a 4% change of one device. The cell bench therefore takes its trip point from a self-biased cmquad, which is where the ladder's nodes settle.
