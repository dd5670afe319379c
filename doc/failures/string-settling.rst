Trim string too slow for six wells
==================================

With an 81 uW string (40 kOhm) and 1.5 um tap-select devices, six wells stepped together from code 0 to tap 12 were still 5 mV (2.5%) away from the tap 50 ns after the step at tt, about 3.7 time constants. The string's Thevenin resistance at tap 12 drives 1.9 pF of well decoupling, and at ss_cold the six series devices of the tap path add about 13 kOhm in front of each well.

The string now totals 27 kOhm (120 uW at tt) and the tree, isolation and sign switches are 6 um wide. At tt the error 50 ns after the step is 0.6 mV of 201 mV (5.8 time constants). At ss_cold it is 1.8 mV of 185 mV (4.6 time constants), about 0.5 mV input-referred, which is well under a coarse step but still short of five time constants.
