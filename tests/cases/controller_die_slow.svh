// Controller bench die at PAD 7: reads 1 stage at code 0 (1.32 V), below a guard of 4, so the search fails there
// Typed in for the bench and fitted to no simulation; the delays of one die scale together
localparam string CORNER = "controller_slow";
localparam real WORDLINE_K_NS = 0.991006;
localparam real WORDLINE_VT = 0.45;
localparam real WORDLINE_ALPHA = 1.3;
localparam real SENSE_K_NS = 0.991006;
localparam real SENSE_VT = 0.45;
localparam real SENSE_ALPHA = 1.3;
localparam real OUTPUT_K_NS = 0.792025;
localparam real OUTPUT_VT = 0.45;
localparam real OUTPUT_ALPHA = 1.3;
localparam real SYNTH_K_NS = 2.47752;
localparam real SYNTH_VT = 0.45;
localparam real SYNTH_ALPHA = 1.3;
localparam real PAD_UNIT_K_NS = 0.482823;
localparam real PAD_UNIT_VT = 0.5;
localparam real PAD_UNIT_ALPHA = 1.6;
localparam real STAGE_K_NS = 0.0448684;
localparam real STAGE_VT = 0.45;
localparam real STAGE_ALPHA = 1.3;
localparam real CAPTURE_K_NS = 0.09754;
localparam real CAPTURE_VT = 0.45;
localparam real CAPTURE_ALPHA = 1.3;
// no latch input delay, so the readings above stay as worked out by hand
localparam real LATCH_K_NS = 0.0;
localparam real LATCH_VT = 0.45;
localparam real LATCH_ALPHA = 1.3;
