// ----------------------------------------------------------------------------------------------
// rnm_garbled.svh  A parameter file cut short, for the tests
// ----------------------------------------------------------------------------------------------
localparam real GAIN_IDEAL = 1.0;
localparam real BETA       = 0.47
localparam real VOS_OUT    = -4.7e-05;
localparam int  OTA_POINTS = 3;
real ota_vod [0:OTA_POINTS-1] = '{-1.0, 0.0,
