// Driver impedance calibration against RZQ with an auto-zeroed comparator.
// The comparator is first auto-zeroed with its inputs shorted, then the pull-up replica is
// searched against RZQ and the pull-down replica against the pull-up at the code found. Each
// search probes code 0 and then runs a successive approximation for the first code at which
// the comparator turns, and a search that ends at either end of its range is flagged instead.
module brolane_zq_cal #(
  parameter int CODE_BITS = 6,
  parameter int OS_BITS = 7,
  parameter int SETTLE_CYCLES = 16
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic start_i,
  output logic cmp_short_o,
  output logic cmp_sel_o,
  output logic cmp_clk_o,
  input  logic cmp_i,
  output logic [OS_BITS-1:0] os_code_o,
  output logic [CODE_BITS-1:0] pu_code_o,
  output logic [CODE_BITS-1:0] pd_code_o,
  output logic busy_o,
  output logic done_o,
  output logic [2:0] error_o
);

  localparam int Width = (OS_BITS > CODE_BITS) ? OS_BITS : CODE_BITS;
  localparam int SettleBits = $clog2(SETTLE_CYCLES + 1);

  // The comparator output is read this many cycles after the clock pulse, behind the synchroniser
  localparam int ReadCycles = 3;

  typedef enum logic [1:0] {
    PhaseAutoZero,
    PhasePullUp,
    PhasePullDown
  } phase_e;

  typedef enum logic [2:0] {
    StepIdle,
    StepSettle,
    StepClock,
    StepRead,
    StepDecide
  } step_e;

  phase_e phase_d, phase_q;
  step_e step_d, step_q;
  logic probe_d, probe_q;
  logic [$clog2(Width)-1:0] bit_d, bit_q;
  logic [Width-1:0] result_d, result_q;
  logic [SettleBits-1:0] count_d, count_q;
  logic [OS_BITS-1:0] os_code_d;
  logic [CODE_BITS-1:0] pu_code_d, pd_code_d;
  logic cmp_clk_d, busy_d, done_d;
  logic [2:0] error_d;

  // Comparator synchroniser
  logic [1:0] cmp_sync_q;
  always_ff @(posedge clk_i) begin
    cmp_sync_q <= {cmp_sync_q[0], cmp_i};
  end

  logic cmp_sync;
  assign cmp_sync = cmp_sync_q[1];

  // Search bookkeeping
  logic [Width-1:0] range_max;
  logic [Width-1:0] trial;
  logic turned;

  always_comb begin
    range_max = (phase_q == PhaseAutoZero) ? Width'((1 << OS_BITS) - 1)
                                           : Width'((1 << CODE_BITS) - 1);
    trial = probe_q ? '0 : (result_q | (Width'(1) << bit_q));

    // The pull-down search turns from 1 to 0, so its decision is inverted
    turned = cmp_sync ^ (phase_q == PhasePullDown);
  end

  always_comb begin
    phase_d = phase_q;
    step_d = step_q;
    probe_d = probe_q;
    bit_d = bit_q;
    result_d = result_q;
    count_d = count_q;
    os_code_d = os_code_o;
    pu_code_d = pu_code_o;
    pd_code_d = pd_code_o;
    cmp_clk_d = 1'b0;
    busy_d = busy_o;
    done_d = done_o;
    error_d = error_o;

    unique case (step_q)
      StepIdle: begin
        if (start_i) begin
          phase_d = PhaseAutoZero;
          step_d = StepSettle;
          probe_d = 1'b1;
          result_d = '0;
          count_d = SettleBits'(SETTLE_CYCLES);
          os_code_d = '0;
          busy_d = 1'b1;
          done_d = 1'b0;
          error_d = '0;
        end
      end

      StepSettle: begin
        if (count_q == '0) begin
          step_d = StepClock;
          cmp_clk_d = 1'b1;
        end else begin
          count_d = count_q - 1'b1;
        end
      end

      StepClock: begin
        step_d = StepRead;
        count_d = SettleBits'(ReadCycles - 1);
      end

      StepRead: begin
        if (count_q == '0) begin
          step_d = StepDecide;
        end else begin
          count_d = count_q - 1'b1;
        end
      end

      StepDecide: begin
        step_d = StepSettle;
        count_d = SettleBits'(SETTLE_CYCLES);

        if (probe_q) begin
          // Turned already at code 0: the search ends at the low end of its range
          if (turned) begin
            error_d[phase_q] = 1'b1;
            step_d = StepIdle;
          end
          probe_d = 1'b0;
          bit_d = ($bits(bit_d))'((phase_q == PhaseAutoZero) ? OS_BITS - 1 : CODE_BITS - 1);
        end else begin
          if (!turned) begin
            result_d = trial;
          end
          if (bit_q != '0) begin
            bit_d = bit_q - 1'b1;
          end else begin
            // The result is the first code that turns, one above the last code that did not;
            // a turn at the top code or none at all is the high end of the range.
            if (result_d >= range_max - 1'b1) begin
              error_d[phase_q] = 1'b1;
              step_d = StepIdle;
            end else begin
              unique case (phase_q)
                PhaseAutoZero: begin
                  os_code_d = OS_BITS'(result_d + 1'b1);
                  phase_d = PhasePullUp;
                  pu_code_d = '0;
                end
                PhasePullUp: begin
                  pu_code_d = CODE_BITS'(result_d + 1'b1);
                  phase_d = PhasePullDown;
                  pd_code_d = '0;
                end
                default: begin
                  pd_code_d = CODE_BITS'(result_d + 1'b1);
                  step_d = StepIdle;
                end
              endcase
              probe_d = 1'b1;
              result_d = '0;
            end
          end
        end

        if (step_d == StepIdle) begin
          busy_d = 1'b0;
          done_d = 1'b1;
        end
      end

      default: begin
        step_d = StepIdle;
        busy_d = 1'b0;
      end
    endcase

    // Present the next trial code while the search settles
    if (step_d == StepSettle && busy_d) begin
      unique case (phase_d)
        PhaseAutoZero: os_code_d = OS_BITS'(probe_d ? '0 : (result_d | (Width'(1) << bit_d)));
        PhasePullUp: pu_code_d = CODE_BITS'(probe_d ? '0 : (result_d | (Width'(1) << bit_d)));
        default: pd_code_d = CODE_BITS'(probe_d ? '0 : (result_d | (Width'(1) << bit_d)));
      endcase
    end
  end

  // The search registers are loaded by the start, so only the step, the phase (it drives
  // cmp_sel_o), the codes and the outputs are reset
  always_ff @(posedge clk_i) begin
    probe_q <= probe_d;
    bit_q <= bit_d;
    result_q <= result_d;
    count_q <= count_d;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= PhaseAutoZero;
      step_q <= StepIdle;
      os_code_o <= OS_BITS'(1 << (OS_BITS - 1));
      pu_code_o <= CODE_BITS'(1 << (CODE_BITS - 1));
      pd_code_o <= CODE_BITS'(1 << (CODE_BITS - 1));
      cmp_clk_o <= 1'b0;
      busy_o <= 1'b0;
      done_o <= 1'b0;
      error_o <= '0;
    end else begin
      phase_q <= phase_d;
      step_q <= step_d;
      os_code_o <= os_code_d;
      pu_code_o <= pu_code_d;
      pd_code_o <= pd_code_d;
      cmp_clk_o <= cmp_clk_d;
      busy_o <= busy_d;
      done_o <= done_d;
      error_o <= error_d;
    end
  end

  assign cmp_short_o = busy_o && (phase_q == PhaseAutoZero);
  assign cmp_sel_o = (phase_q == PhasePullDown);

endmodule
