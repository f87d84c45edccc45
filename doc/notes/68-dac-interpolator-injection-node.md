# 68 DAC fine level on a bridged interpolator

**Symptom.** A fine level built as a bridged interpolator (three bits of switched current sharing into two bits of resistor taps) gave DNL of about plus and minus 0.5 LSB inside every 32-code group at tt, although it was monotonic.

**Cause.** The divided current entered the bridge at a node whose voltage moved by about 30 mV across the 32 codes of a group. The middle divider that fed it therefore saw a drain voltage that changed with the fine code, and the output conductance of the divider turned that into a code-dependent current. A resistor interpolator over the middle and fine levels together had the same defect at its two terminals, which sit at obus and at the dump node and are not equal.

**Fix.** The fine level is one 32-segment string from the dump node (tap 0) to obus, and divider b is steered into tap c by a select tree. The injected current is fixed by the divider, so the split between the two ends depends only on the resistor ratio and a larger c can only raise the share that reaches obus. The standing current through the string from the dump node to obus changes smoothly with the code and does not show at the carries.

**Run.** integral_dac alone with iout held fixed, DC sweeps over the fine codes at tt in plain ngspice, for the bridged interpolator, the two-level resistor interpolator and the string.
