* clock, reset and enable for the pair benches; each deck drives enable_source from vss

* Each ideal source stands for an on-chip source, so it is referenced to the chip's vss. It
* drives a kit buffer on the ring, which gives the edges and draws its current through the
* supply network, and reaches its pin through 50 Ohm.
vclock clock_source vss pulse(0 {vdd} 0.5u 200p 200p 0.4998u 1u)
xclock clock_buffered clock_source vdd vss sg13g2_buf_4
rclock clock_buffered clk 50

* A reset pulse, not a low start, so the asynchronous clear sees an edge
vreset reset_source vss pwl(0 {vdd} 50n {vdd} 50.2n 0 150n 0 150.2n {vdd})
xreset reset_buffered reset_source vdd vss sg13g2_buf_1
rreset reset_buffered rst_n 50

xenable enable_buffered enable_source vdd vss sg13g2_buf_4
renable enable_buffered en 50

.include sg13g2_stdcell.spice
