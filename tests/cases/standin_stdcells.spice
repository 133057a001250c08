* ============================================================================
* standin_stdcells.spice     behavioural kit buffers and delay cell
* ============================================================================
* The kit's four cells that the benches use, with their ports and about
* their delays at tt: 75 ps for the buffers and 370 ps for the delay cell.
* Each is a smooth threshold at half the supply, a first-order lag and an
* ideal output, and draws nothing from the supply. The measure tests run
* on these, since a transistor-level cell costs a PSP evaluation at every
* time point of a microsecond-long transient.

.subckt standin_cell X A VDD VSS lag=100p
Bswitch switch VSS V = v(VDD, VSS)*0.5*(1 + tanh(40*(v(A, VSS) - 0.5*v(VDD, VSS))))
Rlag    switch lag    1k
Clag    lag    VSS    {lag/1k}
Eout    X      VSS    lag VSS 1
.ends standin_cell

.subckt sg13g2_buf_1 X A VDD VSS
Xcell X A VDD VSS standin_cell lag=100p
.ends sg13g2_buf_1

.subckt sg13g2_buf_2 X A VDD VSS
Xcell X A VDD VSS standin_cell lag=100p
.ends sg13g2_buf_2

.subckt sg13g2_buf_4 X A VDD VSS
Xcell X A VDD VSS standin_cell lag=100p
.ends sg13g2_buf_4

.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
Xcell X A VDD VSS standin_cell lag=530p
.ends sg13g2_dlygate4sd3_1
