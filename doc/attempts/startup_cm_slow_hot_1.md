# startup_cm_slow_hot, attempt 1: larger CMFB refresh capacitors

Case: `startup` at ss, 1.62 V, 105 C (the slow corner with temp = 105), output common mode against vcm at the end
of line 2 after a 2 us supply ramp, limit within 50 mV.

Change: the CMFB refresh capacitors of the drawn core from 300 to 600 fF (17 um), made for the common-mode start-up
of the extracted core at slow and with the passives low.

Result: -62.3 mV on the extracted core, unmet. The change is kept, because it brought startup_cm at slow from
42 to 18 mV.

Cause of the miss: the bench runs the line phases through the ramp, so rst opens when vrst has reached 0.6 V and
line 1's conversion in line 2 is far past full scale. The stage clips with outp at vss and outn at 1.575 V, and
the side whose PMOS cascode is cut off carries no current that a CMFB can set, so the common mode is the middle of
the output rails, 0.788 V. A larger refresh capacitor only speeds the loop and cannot reach that side.
