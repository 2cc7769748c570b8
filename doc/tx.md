# TX serializer

The TX serializer turns the logic's 8-bit words at 2 GHz into the 16 Gb/s stream at the predriver input. It has three blocks. tx_clkbuf buffers the 2 GHz clock and the four 4 GHz phases from the bench. tx_mux8to4 makes four 4 Gb/s streams with 2:1 latch muxes on both edges of the 2 GHz clock and retimes them onto the 4 GHz phases. tx_mux4to1 passes each stream for one 62.5 ps window.

## Blocks

| Block | Ports |
|---|---|
| tx_clkbuf | ck2g_in ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3 ck2g ck2g_b ck4g0 ck4g1 ck4g2 ck4g3 vdd vss |
| tx_mux8to4 | d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck2g_b ck4g0 ck4g1 ck4g2 ck4g3 q0 q1 q2 q3 vdd vss |
| tx_mux4to1 | d0 d1 d2 d3 ck4g0 ck4g1 ck4g2 ck4g3 out vdd vss |

tx_clkbuf gives each 4 GHz phase the same two-inverter buffer. The 2 GHz clock takes two inverters to ck2g and three to ck2g_b, and a weak cross-coupled pair pulls their edges together. We keep the four phases equally loaded instead of trimming the buffers (see below), so their phase error stays under 0.5 ps.

tx_mux4to1 has one window gate and one leg per input. Window k is open while ck4g[k] and ck4g[(k+3) mod 4] are both high. A NAND of those two phases gives win_b, and a NOR of their complements (ck4g[k+2] and ck4g[k+1]) gives win at the same moment. Leg k is a clocked inverter onto the shared node x with two devices in series on each side, the window device at x and the data device at the rail. While the leg is closed, two one-fin devices hold its stack nodes at vss and vdd. An inverter drives out, so out carries the data, not its complement.

We built it this way to keep the delay of an edge independent of the bits before it. The window edges come from the clocks alone. A closed leg shows x only the drains of its window devices, and every leg opens with its stack nodes at the rails, so each edge at out starts from the same state whatever the pattern. The first version used three devices in series with the opening clock at x. That device stayed on through the next window, and the stack nodes floated between windows, which gave 20.7 ps of pattern-dependent jitter at ss (doc/failures/tx-mux4to1-pattern-delay.md).

tx_mux8to4 holds four identical slices. In slice k, d[k] passes a latch that is transparent while ck2g is high and is muxed onto the slice output while ck2g is low. d[k+4] passes the same kind of latch and a second latch that is transparent while ck2g is low, and is muxed out while ck2g is high. Both latches therefore sample at the falling edge of ck2g, far from the edge that launches the word. The latches and flops have no keepers. Every clock runs without a stop, and no node holds longer than 250 ps. Keepers would have doubled the device count and the simulation time (see doc/failures/tx-serializer-cpu.md).

## Retiming and the 2 GHz phase

The 2:1 outputs all change together after each 2 GHz edge, and the four windows of the 4:1 mux tile the 250 ps period, so one window would always see its input move (finding F1). Each output q[k] is therefore retimed by a flop on ck4g[(k+2) mod 4]. q[k] then changes early in window k+2 and is still for about 190 ps around its own window k.

Retiming straight from the 2:1 outputs onto four staggered phases leaves the 2:1 outputs only one 62.5 ps slot to change in, between the ck4g1 and ck4g2 edges, less setup, hold and spread over corners. We widen it with a common stage. Every 2:1 output is first captured by a flop on ck4g1, and the staggered flops then take it from there. The common flop's output changes about 30 ps after ck4g1, which is before q0's flop samples on ck4g2 and after q3's flop, also on ck4g1, has taken the old value. Only the common capture now constrains the 2 GHz phase, and it leaves almost a whole 250 ps period. The common flops load ck4g1 and ck4g3, so one NMOS and one PMOS gate of the same total fin count load ck4g0 and ck4g2.

We swept the ck2g_in offset with short decks (40 checked bits) at ss and ff. Below about 50 ps the common flop takes the other half of the word, so the whole stream arrives 4 bits early. This flip lies between 45 and 50 ps at ss and between 50 and 55 ps at ff, and repeats 250 ps later. Every offset from 55 to 245 ps ran without error at both corners. The nominal offset is placed in the middle of that range.

## Port timing

Times are at mid-swing of the sources that drive the ports. The ck4g_in phases must rise at k × 62.5 ps after ck4g_in0, each with 50 % duty.

| Relation | Value |
|---|---|
| ck2g_in rising edge after a ck4g_in0 rising edge | 165 ps ± 75 ps (90 to 240 ps) |
| d[7:0] change, from the ck2g_in rising edge | −150 ps to +200 ps |
| window of d0 | opens at the third ck4g_in0 rising edge after the ck2g_in rising edge that launched the word |
| word launch to d0's window | 750 ps − offset (585 ps, 9.36 UI, at the nominal 165 ps) |
| ck4g_in0 edge to the out crossing | 27.7 ps at ff, 45.4 ps at ss |

The data window was checked at −150 and +200 ps at ss and ff with short decks at the nominal offset. The words of the logic (20 to 60 ps after the edge) sit well inside it. The latches sample on the falling edge of ck2g, so the window is centred on the rising edge.

Bit order on the line is d0 first. Windows 0 to 3 of the first 250 ps period carry d0 to d3 and windows 0 to 3 of the next carry d4 to d7. Window k opens at the ck4g_in[k] rising edge.

| Window | 0 | 1 | 2 | 3 | 0 | 1 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|
| Bit | d0 | d1 | d2 | d3 | d4 | d5 | d6 | d7 |

For example, with ck4g_in0 rising at 0, 250, 500 and 750 ps and ck2g_in rising at 165 ps, the word launched at about 205 ps goes out with d0 in [750, 812.5) ps and d7 in [1187.5, 1250) ps, each plus the out delay.

## Testbench

benches/txmux.py drives every clock from a pulse source through 100 ohm with 15 ps edges, and each word bit from a PWL source through 100 ohm as a flop on the 2 GHz clock would launch it. out drives the real tx_predriver with its codes tied to 32 through 1 kohm. Each predriver output is loaded by a capacitor that stands for the driver's gates (24 cells, the fins of that leg, an estimated 0.05 fF a fin). The testbench runs two decks, at the two limits of the ck2g_in offset. The first has the words 60 ps after ck2g_in and carries a 40-bit directed pattern and then a whole PRBS7 period (127 bits). The second has the words 20 ps after ck2g_in and carries the directed pattern and the first 16 PRBS7 bits. The directed pattern gives every window boundary all four pairs of levels, every input an isolated 1 and 0, and every input a rise after four 0s and a fall after four 1s.

skew_ps compares the inputs only on edges of the same sense and the same three preceding bits, so it shows the mismatch between the legs and clock phases alone. The pattern-dependent part is measured on the PRBS7 bits. Every crossing of out at mid-level is taken against the ideal UI grid of the bench's clock sources, and ddj_pp_ps is the peak-to-peak spread of those offsets over rising and falling edges together. rise_minus_fall_ps is the mean offset of the rising edges minus that of the falling ones, and rise_fall_ps its magnitude. ddj_rise_pp_ps and ddj_fall_pp_ps give the spread of each sense alone. Order errors are sampled at each window centre, shifted by the mean out delay, against the stream that the latency above predicts, so a wrong latency counts as errors.

The transient runs with a 2 ps step limit to stay under 3 CPU minutes a corner. Against a 1 ps limit at ss the jitter, skew and rise minus fall moved by 0.1 ps or less, and the 20 to 80 % edges came out 0.45 ps longer.

The decks need `.options rshunt=1e10` because the keeperless latches have no DC path at the operating point (doc/failures/tx-operating-point.md). Any deck that includes tx_mux8to4 needs it too.

## Results

`signoff sim signoff/brolane.toml txmux --corner ss` and `--corner ff`, run on 2026-12-20 on the window-pulse tx_mux4to1. Each corner checks 169 bits in the first deck and 58 in the second.

| Figure | ss | ff | Limit |
|---|---|---|---|
| order_errors | 0 | 0 | 0 |
| notches | 0 | 0 | 0 |
| skew_ps | 0.69 | 0.56 | 2 |
| rise_ps | 5.45 | 3.35 | 15 at ss |
| fall_ps | 5.54 | 3.31 | 15 at ss |
| clk_phase_error_ps | 0.47 | 0.37 | 2 |
| ddj_pp_ps | 1.46 | 0.85 | 4 |
| ddj_rise_pp_ps | 0.96 | 0.85 | |
| ddj_fall_pp_ps | 1.09 | 0.71 | |
| rise_minus_fall_ps | -0.40 | +0.27 | |
| rise_fall_ps | 0.40 | 0.27 | 2 |
| cpu_s | 136 | 117 | 180 |

The CPU times were taken while other simulations shared the machine. The testbench was not run at the skew corners, and no mismatch run was made.
