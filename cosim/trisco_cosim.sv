// Trisco core for ngspice cosimulation

// The Verilator shim of d_cosim does not pass sim_args to the model, so the
// configuration comes from trisco_cosim.cfg in the run folder, one
// "name value" pair a line, which the bench writes before ngspice starts.
module trisco_cosim (
  input  logic [10:0] din,
  output logic [23:0] dout
);

  // Settings are ints; the core takes their low bits
  /* verilator lint_off UNUSEDSIGNAL */
  int relock = 0;
  int band_cfg = 8;
  int acq_cfg = 32;
  int integ_cfg = 107;
  int ratio_cfg = 43;
  int acq_alpha_shift = 3;
  int acq_beta_shift = 2;
  int step_a = 1;
  int alpha_a = 3;
  int alpha_b = 5;
  int alpha_c = 7;
  int alpha_t = 8;
  int units = 8;
  int dwell_a = 96;
  int dwell_b = 32;
  int dwell_c = 64;
  /* verilator lint_on UNUSEDSIGNAL */

  // Read the configuration once, one hexadecimal value a line: the marker
  // c0f1, then relock band acq integ ratio acq_alpha_shift acq_beta_shift
  // step_a alpha_a alpha_b alpha_c alpha_t units dwell_a dwell_b dwell_c.
  // $readmemh only warns about a missing file, and $fatal hangs ngspice, so
  // the core is held in reset unless the marker is there.
  logic [15:0] setting [16];
  logic [15:0] setting_file [17];
  logic        config_ok = 1'b0;

  initial begin
    $readmemh("trisco_cosim.cfg", setting_file);
    config_ok = setting_file[0] === 16'hc0f1;
    for (int i = 0; i < 16; i++) setting[i] = setting_file[i + 1];
    relock = int'(setting[0]);
    band_cfg = int'(setting[1]);
    acq_cfg = int'(setting[2]);
    integ_cfg = int'(setting[3]);
    ratio_cfg = int'(setting[4]);
    acq_alpha_shift = int'(setting[5]);
    acq_beta_shift = int'(setting[6]);
    step_a = int'(setting[7]);
    alpha_a = int'(setting[8]);
    alpha_b = int'(setting[9]);
    alpha_c = int'(setting[10]);
    alpha_t = int'(setting[11]);
    units = int'(setting[12]);
    dwell_a = int'(setting[13]);
    dwell_b = int'(setting[14]);
    dwell_c = int'(setting[15]);
  end

  logic [3:0] band;
  logic [5:0] acq;
  logic [1:0] gear;
  logic [3:0] beta;
  logic [3:0] dac;
  logic       lock;
  logic [2:0] state;
  logic       integ_rail;
  logic       dsm_clamped;
  logic       unused;

  trisco_core u_core (
    .ref_clk         (din[0]),
    .rst_n           (din[1] & config_ok),
    .early           (din[2]),
    .late            (din[3]),
    .lead            (din[6:4]),
    .lag             (din[9:7]),
    .relock          (relock != 0),
    .band_cfg        (4'(band_cfg)),
    .acq_cfg         (6'(acq_cfg)),
    .integ_cfg       (8'(integ_cfg)),
    .ratio_cfg       (6'(ratio_cfg)),
    .acq_alpha_shift (3'(acq_alpha_shift)),
    .acq_beta_shift  (2'(acq_beta_shift)),
    .step_a          (2'(step_a)),
    .alpha_shift_a   (4'(alpha_a)),
    .alpha_shift_b   (4'(alpha_b)),
    .alpha_shift_c   (4'(alpha_c)),
    .alpha_shift_t   (4'(alpha_t)),
    .units           (4'(units)),
    .dwell_a         (8'(dwell_a)),
    .dwell_b         (8'(dwell_b)),
    .dwell_c         (8'(dwell_c)),
    .band            (band),
    .acq             (acq),
    .gear            (gear),
    .beta            (beta),
    .dac             (dac),
    .lock            (lock),
    .state           (state),
    .integ_rail      (integ_rail),
    .dsm_clamped     (dsm_clamped)
  );

  // Keep din[10] for the divided clock
  assign unused = &{1'b0, din[10], integ_rail, dsm_clamped};

  assign dout = {state, lock, dac, beta, gear, acq, band};

endmodule
