* brolane RX data bit and strobe path
.subckt rx_lane pad rst ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 vdd vddq vss
Xpad pad vddq vss pad_esd
Xfe pad rst buf_out vdd vddq vss rx_frontend

* samplers, even on ck and odd on ck_b
Xse buf_out ck se vdd vss rx_sampler
Xso buf_out ck_b so vdd vss rx_sampler

* the even demux runs on the late phases, half a strobe period after the odd one
Xdo so ph0 ph1 ph2 ph3 qo0 qo1 qo2 qo3 vdd vss rx_demux1to4
Xde se phl0 phl1 phl2 phl3 qe0 qe1 qe2 qe3 vdd vss rx_demux1to4
.ends rx_lane

* The supplies come ahead of the 79 enables. ngspice 45 does not bind a port that is named like a
* parameter (vdd, vddq) from the 100th port on, and leaves it floating inside.
.subckt rx_strobe pad_t pad_c rst vdd vddq vss dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19
+ en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39
+ en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59
+ en60 en61 en62 en63 en64 en65 en66 en67 en68 en69 en70 en71 en72 en73 en74 en75 en76 en77 en78
+ ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 dvtn_t=0 dvtp_t=0 dvtn_c=0 dvtp_c=0

* true and complement front ends, each with its own trip offset for mismatch runs and the
* other's output as the partner of its duty loop
Xpad_t pad_t vddq vss pad_esd
Xpad_c pad_c vddq vss pad_esd
Xfe_t pad_t rst strobe_c strobe_t vdd vddq vss rx_strobe_frontend dvtn={dvtn_t} dvtp={dvtp_t}
Xfe_c pad_c rst strobe_t strobe_c vdd vddq vss rx_strobe_frontend dvtn={dvtn_c} dvtp={dvtp_c}

* strobe clock from the rising edges of both lines
Xmerge strobe_t strobe_c dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 strobe vdd vss rx_strobe_merge

Xdelay strobe delayed
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19
+ en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39
+ en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59
+ en60 en61 en62 en63 en64 en65 en66 en67 en68 en69 en70 en71 en72 en73 en74 en75 en76 en77 en78
+ vdd vss rx_delay
Xclk delayed ck ck_b vdd vss rx_clkbuf
Xdiv ck ck_b rst ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 vdd vss rx_div4

Cstrobe_t strobe_t vss {0.15f*wire_scale*cap_scale}
Cstrobe_c strobe_c vss {0.15f*wire_scale*cap_scale}
Cstrobe strobe vss {0.15f*wire_scale*cap_scale}
Cdelayed delayed vss {0.15f*wire_scale*cap_scale}
.ends rx_strobe
