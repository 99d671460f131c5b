# FINE per unit of FCW was wrong after training in another band

After training, the switch from 18.5 to 18.03125 in `rxpll_logic_tb` (Icarus) never settled and timed out at 500 cycles. The learned slope was 23 FINE codes per unit of FCW, where the model needs about 192.

The neighbouring band above had failed to lock because it started from the base band's FINE, 85 codes away from where it locks. Training then had only the base band, where 18.5 needed FINE 273, so the band walk moved it up one band. The slope was still taken against the base band's locked FINE at N.

Each neighbour now starts from one default band step (100 codes) away from the base band's FINE, and the slope is taken against the FINE predicted at N in the band that training actually used. The band above now locks at FINE 77, training runs there without a walk, and the slope comes out near 192.
