// ------------------------------------------------------------------------------
// snepll_fit.svh    model parameters typed in for the model's tests
// ------------------------------------------------------------------------------
// Round figures typed near the schematic at tt (ring 6.48 GHz at mid-window
// in band 3 with 11.5% band steps and Kvco 0.74 f per volt, TA gain 3.65 over
// 45 ps, pump 20.0/19.7 uA a leg at mid-window falling to zero at the rails,
// about 1 nA of leakage, full from the first cycle after pump_en, filter
// 2.2 kOhm, 100 pF, 3.5 pF, tracking path 2.5 nA tail, 47 nS, 80 pF and
// 5 mV offset with the ring 0.87 to 1.47 of its preset frequency over vtrack
// 0.1 to 0.6 V). They are typed, not a fit; benches/model.py writes the same
// names for each corner.
localparam real TICK_NS = 0.005;
localparam real REFBUF_NS = 0.02;
localparam real REF_CLK_NS = 0.02;
localparam real DIV_CLK_NS = 0.02;
localparam int  TA_POINTS = 5;
localparam real TA_DT_PS [5] = '{-1000.000, -45.000, 0.000, 45.000, 1000.000};
localparam real TA_Y_PS [5] = '{-1119.000, -164.250, 0.000, 164.250, 1119.000};
localparam real TA_DIV_DT_PS [5] = '{-1000.000, -45.000, 0.000, 45.000, 1000.000};
localparam real TA_DIV_Y_PS [5] = '{-1119.000, -164.250, -0.000, 164.250, 1119.000};
localparam real TA_SLOW_NS = 0.164;
localparam real TA_FAST_NS = 0.045;
localparam real TA_BYPASS_NS = 0.05;
localparam real TA_BYPASS_OFFSET_NS = 0.0;
localparam real TA_BASE_NS = 0.1;
localparam real PFD_RESET_NS = 0.045;
localparam real WINDOW_PLUS_NS = 0.06;
localparam real WINDOW_MINUS_NS = 0.06;
localparam real LOCKDET_SAMPLE_NS = 0.12;
localparam real PUMP_SETTLE_NS = 0.0;
localparam int  PUMP_POINTS = 7;
localparam real PUMP_VCTRL_V [7] = '{0.0, 0.1, 0.2, 0.35, 0.5, 0.6, 0.7};
localparam real PUMP_UP_A [2][7] = '{'{20.4e-6, 20.3e-6, 20.2e-6, 20.0e-6, 19.8e-6, 14.0e-6, 0.0}, '{81.6e-6, 81.2e-6, 80.8e-6, 80.0e-6, 79.2e-6, 56.0e-6, 0.0}};
localparam real PUMP_DN_A [2][7] = '{'{0.0, 13.8e-6, 19.5e-6, 19.7e-6, 19.9e-6, 20.0e-6, 20.1e-6}, '{0.0, 55.2e-6, 78.0e-6, 78.8e-6, 79.6e-6, 80.0e-6, 80.4e-6}};
localparam real PUMP_IDLE_A [2][7] = '{'{0.5e-9, 0.3e-9, 0.1e-9, 0.0, -0.1e-9, -0.3e-9, -0.5e-9}, '{1.0e-9, 0.6e-9, 0.2e-9, 0.0, -0.2e-9, -0.6e-9, -1.0e-9}};
localparam real PUMP_OFF_A [7] = '{1.0e-9, 0.5e-9, 0.2e-9, 0.0, -0.2e-9, -0.5e-9, -1.0e-9};
localparam real LF_R1_OHM = 2.2e3;
localparam real LF_C1_F = 100e-12;
localparam real LF_C2_F = 3.5e-12;
localparam real LF_PRESET_V = 0.35;
localparam real LF_PRESET_NS = 12.0;
localparam int  RING_POINTS = 3;
localparam real RING_VCTRL_V [3] = '{0.2, 0.35, 0.5};
localparam real RING_FREQ_GHZ [8][3] = '{'{7.9830, 8.9798, 9.9765}, '{7.1597, 8.0536, 8.9476}, '{6.4212, 7.2230, 8.0247}, '{5.7589, 6.4780, 7.1971}, '{5.1650, 5.8099, 6.4548}, '{4.6323, 5.2106, 5.7890}, '{4.1545, 4.6732, 5.1919}, '{3.7260, 4.1912, 4.6565}};
localparam real DIVIDER_NS = 0.05;
localparam real DUTY_DIFFERENCE_PCT = 2.0;
localparam real DUTY_STEP_PCT = 1.25;
localparam real DUTY_OFFSET_PCT = 1.0;
localparam real DUTY_DECIDE_NS = 0.1;
localparam real DUTY_FILTER_NS = 9.0;
localparam real TRACK_TAIL_A = 2.5e-9;
localparam real TRACK_GM_S = 47e-9;
localparam real TRACK_C_F = 80e-12;
localparam real TRACK_CENTRE_V = 0.355;
localparam real TRACK_LOW_V = 0.1;
localparam real TRACK_HIGH_V = 0.6;
localparam real TRACK_PRESET_V = 0.35;
localparam real TRACK_PRESET_NS = 156.0;
localparam int  TRACK_POINTS = 7;
localparam real TRACK_V [7] = '{0.1, 0.1833, 0.2667, 0.35, 0.4333, 0.5167, 0.6};
localparam real TRACK_RATIO [7] = '{0.87, 0.87, 0.88, 1.0, 1.27, 1.42, 1.47};
