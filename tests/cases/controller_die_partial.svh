// Controller bench die at PAD 7: reads 9 stages at code 3 and none at code 4
// Typed in for the bench and fitted to no simulation; the delays of one die scale together
localparam string CORNER = "controller_partial";
localparam real WORDLINE_K_NS = 0.790448;
localparam real WORDLINE_VT = 0.45;
localparam real WORDLINE_ALPHA = 1.3;
localparam real SENSE_K_NS = 0.790448;
localparam real SENSE_VT = 0.45;
localparam real SENSE_ALPHA = 1.3;
localparam real OUTPUT_K_NS = 0.631736;
localparam real OUTPUT_VT = 0.45;
localparam real OUTPUT_ALPHA = 1.3;
localparam real SYNTH_K_NS = 1.97612;
localparam real SYNTH_VT = 0.45;
localparam real SYNTH_ALPHA = 1.3;
localparam real PAD_UNIT_K_NS = 0.38511;
localparam real PAD_UNIT_VT = 0.5;
localparam real PAD_UNIT_ALPHA = 1.6;
localparam real STAGE_K_NS = 0.035788;
localparam real STAGE_VT = 0.45;
localparam real STAGE_ALPHA = 1.3;
localparam real CAPTURE_K_NS = 0.0778;
localparam real CAPTURE_VT = 0.45;
localparam real CAPTURE_ALPHA = 1.3;
// no latch input delay, so the readings above stay as worked out by hand
localparam real LATCH_K_NS = 0.0;
localparam real LATCH_VT = 0.45;
localparam real LATCH_ALPHA = 1.3;
