# 54 DAC merged without its ring

**Symptom.** The sign-off run of the version that carried the nested-thermometer DAC but still the first ring stopped every loop bench run in its open-loop search with "the ring does not speed up with the DAC code in band 3" (tt, ratio 10) and "in band 7" (tt, ratio 20). The vco bench gave a band overlap of -20.3 to -1.0 % and a highest frequency of 4.79 GHz at ss.

**Cause.** The DAC and the ring were redesigned together. The new DAC's 16 uA full scale needs the new band plan, and its current reaches the ring through the summing node of the new ring bias. Only the DAC reached the main line, and the search's check on the frequency slope stopped the runs. The exact path of the DAC's current in the first ring bias was not simulated further.

**Fix.** The ring of design note "Ring loads and base current for the smaller DAC" (28 uA base current, gate loads) went in with the DAC's rows, and the model and loop bench were run on the two together before they were merged.

**Run.** The whole sign-off run in CI of that version (spec check: range_high and band_overlap missed at ss, every loop run stopped in its search).
