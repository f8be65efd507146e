// Example model parameters for tests, typed in by hand and fitted to no simulation
localparam string CORNER = "example";
localparam real WORDLINE_K_NS = 0.508;
localparam real WORDLINE_VT = 0.45;
localparam real WORDLINE_ALPHA = 1.3;
localparam real SENSE_K_NS = 0.508;
localparam real SENSE_VT = 0.45;
localparam real SENSE_ALPHA = 1.3;
localparam real OUTPUT_K_NS = 0.406;
localparam real OUTPUT_VT = 0.45;
localparam real OUTPUT_ALPHA = 1.3;
localparam real SYNTH_K_NS = 1.27;
localparam real SYNTH_VT = 0.45;
localparam real SYNTH_ALPHA = 1.3;
localparam real PAD_UNIT_K_NS = 0.2475;
localparam real PAD_UNIT_VT = 0.5;
localparam real PAD_UNIT_ALPHA = 1.6;
localparam real STAGE_K_NS = 0.023;
localparam real STAGE_VT = 0.45;
localparam real STAGE_ALPHA = 1.3;
localparam real CAPTURE_K_NS = 0.05;
localparam real CAPTURE_VT = 0.45;
localparam real CAPTURE_ALPHA = 1.3;
// no latch input delay, so the readings above stay as worked out by hand
localparam real LATCH_K_NS = 0.0;
localparam real LATCH_VT = 0.45;
localparam real LATCH_ALPHA = 1.3;
