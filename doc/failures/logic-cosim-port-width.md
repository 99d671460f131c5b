# d_cosim drops bits of a Verilog port wider than 32

The first Icarus wrapper had a single 35-bit input port for rst_n, ckl, stop and q[31:0]. In a standalone deck that fed a 35-bit pass-through module through d_cosim (`ngspice -b`, logic only, no corner), the two most significant bits came back but bit 0 never changed. The same happens on the output side.

The ivlng shim keeps each Verilog port in one 32-bit VPI word and shifts each bit into place with a 32-bit integer. Bits past 31 alias onto lower bits or are lost, and ngspice gives no warning.

The wrapper rxpll_cosim now splits its inputs into clocks[2:0] and q[31:0] and its outputs into codes[25:0] and status[6:0]. ngspice still sees one input vector of 35 nodes and one output vector of 33 nodes, because the shim concatenates the ports in declaration order, each MSB first. The smoke deck tests/rtl/cosim_smoke.cir checks values on every output bus, so a port that is cut short again will fail it.
