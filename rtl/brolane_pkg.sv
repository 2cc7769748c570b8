// Widths, codes and encodings shared by the brolane logic
package brolane_pkg;

  // Lanes DQ0..DQ7, then DBI
  parameter int LANES = 9;
  parameter int DQ_LANES = 8;
  parameter int DBI_LANE = 8;

  parameter int WORD_BITS = 16;
  parameter int SER_BITS = 8;

  parameter int DELAY_CODES = 80;
  parameter int DELAY_BITS = 7;
  parameter int DTRIM_BITS = 6;
  parameter int DTRIM_MID = 32;

  parameter int ZQ_CODE_BITS = 6;
  // The comparator's trim is sized from its own simulated 3-sigma offset
  parameter int ZQ_OS_BITS = 8;

  // Every cyclic rotation of the alignment word differs from the word itself
  parameter logic [WORD_BITS-1:0] ALIGN_WORD = 16'h0F35;

  // Words the PRBS checker ignores after a driver code change or a restart
  parameter int HOLDOFF_WORDS = 32;

  typedef enum logic [2:0] {
    TxIdle,
    TxTrain,
    TxAlign,
    TxPrbs,
    TxUser
  } tx_mode_e;

  // Sequencer steps, in order; each has its own time-out register
  parameter int STEPS = 7;
  typedef enum logic [2:0] {
    StepReset,
    StepAutoZero,
    StepPullUp,
    StepPullDown,
    StepTrain,
    StepAlign,
    StepCheck
  } step_e;

  typedef enum logic [2:0] {
    CauseNone,
    CauseTimeout,
    CauseCalibration,
    CauseLaneFlagged,
    CauseNoWindow,
    CausePrbsErrors
  } cause_e;

  typedef enum logic [1:0] {
    SeqIdle,
    SeqBusy,
    SeqDone,
    SeqError
  } seq_status_e;

endpackage
