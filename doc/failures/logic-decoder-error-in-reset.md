# Decoder error unknown after one edge of reset

Once the decoder's two sampling stages lost their asynchronous reset, the logic bench failed the first case of each group at 8 ns, with cocotb unable to read the error as an integer. The other cases of each group passed.

The model harness holds reset through one CKL edge and then reads every output and the error to seed the model. After one edge the first sampling stage holds the TDC, but the second, which the count of ones reads, was still unknown in Icarus. In the layout the two edges that the reset synchroniser adds after the release fill both stages, so only the read during reset saw it. Later cases in a group start from flops that an earlier case had already filled.

The error is now forced to zero while the synchronised reset is low, six gates in place of a reset on the 33 flops of the second stage. The decoder testbench checks a zero error in reset and the sample of the two edges before the release, the d_cosim smoke deck reads zero during reset, and the logic bench passes.
