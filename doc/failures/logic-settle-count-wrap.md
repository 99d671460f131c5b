# Settling window never closed after a narrower counter

After the limit of the settling window moved to its own 9-bit counter, the count of cycles since the settle pulse became 7 bits wide and saturated at 127. Every cold start in the logic bench then timed out in acquisition and went back to band search four times in a row (`cold_start_spur_ss`, model parameter set ss), although the error had sat at 0 for over 200 cycles.

The closing test added one to the saturated count in 7 bits, so 127 + 1 wrapped to 0 and the test for at least 64 cycles failed for good once the count had saturated. The window could only close between cycles 63 and 126.

The sum is now taken one bit wider. `lock_detect_tb` closes the window at 64 cycles and at 115 cycles as before, and every cold start of the bench locks.
