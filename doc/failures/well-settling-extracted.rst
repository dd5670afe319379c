Well settling short of five time constants on the extracted bank
================================================================

With the converter's configuration on the bank's own extraction and the kick cancellers in the
slice, the well step bench of the clean-clone CI run of fd68f65 (``well_step`` at each corner of
``signoff run signoff/caitrimsar.toml``) read 4.43 time constants at ss_cold, against 5 and against
5.52 on the schematic. It read 5.65 at tt and 6.66 at ff_hot, against 6.97 and 8.51 on the
schematic. The step at ss_cold was 144.0 mV.

The string and the slice's tap path are the same devices as on the schematic, so the likely cause
is the capacitance that the extraction adds on each trimmed well's island and on the tap bus and
well wiring of every slice. No run has separated the two yet.

Fix: not found yet. The row well_settling is listed as open. Either the string and tap path must
get lower in resistance again (the string already draws about 126 uW at tt against 120 uW of the
power budget), or the calibration must default to three settling cycles at ss_cold, which the
specification's item on string settling allows as "the cycles that it needs".
