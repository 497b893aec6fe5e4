* Column hold on the stage outputs, as in the readout. No column is selected, and
* the buses sit at the levels the output driver resets them to.

xload outp outn load_vref load_vocm hold hold_e 0 0 load_vref load_vref load_vocm load_vocm vdd 0 column_hold
vload_vref load_vref 0 0.45
vload_vocm load_vocm 0 0.85
