// ============================================================================
// dq_pkg.sv                shared constants and types of the slice logic
// ============================================================================

package dq_pkg;

  // --------------------------------------------------------------------------
  // Sizes
  // --------------------------------------------------------------------------

  localparam int unsigned NumPins    = 8;
  localparam int unsigned NumSlicers = 2 * NumPins;
  localparam int unsigned WordBits   = 16;
  localparam int unsigned CodeBits   = 6;
  localparam int unsigned CodeMax    = 63;

  // --------------------------------------------------------------------------
  // Patterns
  // --------------------------------------------------------------------------

  typedef enum logic [1:0] {
    Prbs7  = 2'd0,
    Prbs15 = 2'd1,
    Prbs31 = 2'd2
  } prbs_sel_e;

  typedef enum logic [2:0] {
    TxIdle   = 3'd0,
    TxToggle = 3'd1,
    TxPrbs   = 3'd2,
    TxAlign  = 3'd3,
    TxData   = 3'd4
  } tx_mode_e;

  // Every rotation of this word, in either interleave of the even and odd
  // slicers, differs from the word itself, so the aligner locks only once.
  localparam logic [15:0] AlignWord  = 16'h12B7;
  localparam logic [15:0] ToggleWord = 16'h5555;

  // --------------------------------------------------------------------------
  // Register addresses
  // --------------------------------------------------------------------------

  localparam logic [5:0] AddrCtrl         = 6'h00;
  localparam logic [5:0] AddrStatus       = 6'h01;
  localparam logic [5:0] AddrPrbs         = 6'h02;
  localparam logic [5:0] AddrCalFailed    = 6'h03;
  localparam logic [5:0] AddrDelay        = 6'h04;
  localparam logic [5:0] AddrVref         = 6'h05;
  localparam logic [5:0] AddrPw           = 6'h06;
  localparam logic [5:0] AddrSrxTrim      = 6'h07;
  localparam logic [5:0] AddrErrEven      = 6'h08;
  localparam logic [5:0] AddrErrOdd       = 6'h09;
  localparam logic [5:0] AddrErrWord      = 6'h0A;
  localparam logic [5:0] AddrRingPw       = 6'h0B;
  localparam logic [5:0] AddrRingDelay    = 6'h0C;
  localparam logic [5:0] AddrCodesPerUi   = 6'h0D;
  localparam logic [5:0] AddrEyeEdges     = 6'h0E;
  localparam logic [5:0] AddrEyeWidth     = 6'h0F;
  localparam logic [5:0] AddrVrefEdges    = 6'h10;
  localparam logic [5:0] AddrTrainClocks  = 6'h11;
  localparam logic [5:0] AddrRetrainCount = 6'h12;
  localparam logic [5:0] AddrPwTarget     = 6'h13;
  localparam logic [5:0] AddrRingUnits    = 6'h14;
  localparam logic [5:0] AddrVmid         = 6'h15;
  localparam logic [5:0] AddrMapEven      = 6'h18;
  localparam logic [5:0] AddrMapOdd       = 6'h1C;
  localparam logic [5:0] AddrTrim         = 6'h20;

endpackage
