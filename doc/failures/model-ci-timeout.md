# Model bench past its time limit at ff in CI

## What failed

In the fresh-clone CI run of commit 221170e the model bench at ff had not finished after its 60-minute limit, so bandwidth, jitter, spur and relock had no ff value and the spec check ended in an error. The tt and ss runs of the same bench took 2803 and 2777 s of CPU and finished inside the limit.

## Cause

At ff the .noise decks of the ring's held instants run several times slower than at tt (one deck took over 11 CPU-minutes in a standalone run), and in CI the bench shared 8 cores with the three loop benches and the others, with up to 16 ngspice processes at once.

## Fix

The model bench's limit is 120 minutes, the same as the loop bench's, and it runs six workers by default instead of four, so the noise decks run wider once the other benches have finished. Cutting the cost of the ff noise measurement itself is still open, and the whole CI remains well over the 60 minutes it should take.
