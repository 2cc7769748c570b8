# rx_clkbuf: duty error from the pass gate and the input stage

The first bench run at tt (2026-12-19) printed duty_error_ps = 30.1. The n half of the always-on pass gate had its gate on the input node instead of vdd, so it fought the p half. After that was fixed, the pass gate passed falling edges faster than rising ones and ck had a duty error of +2.8 ps and a skew of +2.6 ps at tt, code 0.

The p half of the pass gate went from 2 to 6 fins, and the complement branch inverter from 2 to 5 fins, which brought the skew to 0.4 ps at tt. The remaining error follows the p to n strength ratio, which moves with the corner. With a 4-fin input stage the error was +2.0 ps duty and +1.5 ps skew at ss against -0.6 and -0.9 ps at ff. A 5-fin input stage centres the two, at +0.8 and +0.6 ps at ss and -0.9 and -1.0 ps at ff (single-deck runs of codes 0 and 79).
