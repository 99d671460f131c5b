# The ring ran off the channel at the tuned presets

With BAND 17 and FINE 114, which the tuning fit put at 4.800 GHz, the ring in the loop's transistor deck ran at 4.733 GHz (standalone run of the loop bench's decks at tt, with the filter start of `loop-filter-start.md` already in). At 1.3 MHz a code that is about 50 FINE codes, far more than the loop pulls in over ten cycles.

The tuning points came from a deck of bias, dco and the eight phase buffers with their lane loads and wire loads on the ring, phase and AUX nets, but with nothing else on AUX. In the loop every AUX output drives the MMD, the retimer or a dummy of the MMD's clock buffer. The cause was not isolated further than that difference of deck.

The bench now runs the ring in place for 2.5 ns at the preset codes before anything else on transistors, scales the tuning fit to the frequency it measures and picks FINE again in the same band. The second pass ran at 4.8002 GHz with FINE 166. The settling run's oscillator model uses the scaled fit, so the model and the transistor ring agree at the preset.
