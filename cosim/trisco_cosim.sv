// Trisco core for ngspice cosimulation

// The Verilator shim of d_cosim does not pass sim_args to the model, so the
// configuration comes from trisco_cosim.cfg in the run folder, one
// hexadecimal value a line, which the bench writes before ngspice starts.
module trisco_cosim (
  input  logic [14:0] din,
  output logic [23:0] dout
);

  /* verilator lint_off UNUSEDPARAM */
  `include "rtl/trisco_defaults.svh"
  /* verilator lint_on UNUSEDPARAM */

  // Settings are ints; the core takes their low bits
  // They start at the shipped settings, and the file below replaces them.
  /* verilator lint_off UNUSEDSIGNAL */
  int relock = 0;
  int band_cfg = DEFAULT_BAND;
  int acq_cfg = DEFAULT_ACQ;
  int integ_cfg = DEFAULT_INTEG;
  int ratio_cfg = DEFAULT_RATIO;
  int acq_alpha_shift = DEFAULT_ACQ_ALPHA_SHIFT;
  int acq_beta_shift = DEFAULT_ACQ_BETA_SHIFT;
  int step_a = DEFAULT_STEP_A;
  int alpha_a = DEFAULT_ALPHA_A;
  int alpha_b = DEFAULT_ALPHA_B;
  int alpha_c = DEFAULT_ALPHA_C;
  int alpha_t = DEFAULT_ALPHA_T;
  int units = DEFAULT_UNITS;
  int enable = 1;
  int search_en = DEFAULT_SEARCH_EN;
  int recentre_en = DEFAULT_RECENTRE_EN;
  int reversals_a = DEFAULT_REVERSALS_A;
  int reversals_b = DEFAULT_REVERSALS_B;
  int reversals_c = DEFAULT_REVERSALS_C;
  int lock_hold = DEFAULT_LOCK_HOLD;
  int lock_run = DEFAULT_LOCK_RUN;
  int loss_run = DEFAULT_LOSS_RUN;
  int dwell_a = DEFAULT_DWELL_A;
  int dwell_b = DEFAULT_DWELL_B;
  int dwell_c = DEFAULT_DWELL_C;
  /* verilator lint_on UNUSEDSIGNAL */

  // Read the configuration once: the marker c0f1, then the settings above in
  // their order. $readmemh only warns about a missing file, and $fatal hangs
  // ngspice, so the core is held in reset unless the marker is there.
  logic [15:0] setting [25];
  logic [15:0] setting_file [26];
  logic        config_ok = 1'b0;

  initial begin
    $readmemh("trisco_cosim.cfg", setting_file);
    config_ok = setting_file[0] === 16'hc0f1;
    for (int i = 0; i < 25; i++) setting[i] = setting_file[i + 1];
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
    enable = int'(setting[13]);
    search_en = int'(setting[14]);
    recentre_en = int'(setting[15]);
    reversals_a = int'(setting[16]);
    reversals_b = int'(setting[17]);
    reversals_c = int'(setting[18]);
    lock_hold = int'(setting[19]);
    lock_run = int'(setting[20]);
    loss_run = int'(setting[21]);
    dwell_a = int'(setting[22]);
    dwell_b = int'(setting[23]);
    dwell_c = int'(setting[24]);
  end

  logic [3:0]  band;
  logic [5:0]  acq;
  logic [1:0]  gear;
  logic [3:0]  beta;
  logic [3:0]  dac;
  logic [15:0] trim;
  logic        lock;
  logic        lock_rise;
  logic        lock_fall;
  logic [2:0]  state;
  logic        integ_rail;
  logic        dsm_clamped;
  logic [17:0] integ_word;
  logic        ref_lost;
  logic        dco_dead;
  logic        band_fail;
  logic [2:0]  fail_cause;
  logic        timeout;
  logic [1:0]  timeout_gear;
  logic [1:0]  timeouts;
  logic        recentring;
  logic        unused;

  // The trim bank is not in the analog netlist yet, so its code goes nowhere
  // and the benches keep re-centring off
  trisco_core u_core (
    .ref_clk         (din[0]),
    .rst_n           (din[1] & config_ok),
    .early           (din[2]),
    .late            (din[3]),
    .lead            (din[6:4]),
    .lag             (din[9:7]),
    .div_clk         (din[10]),
    .div_state       (din[14:11]),
    .enable          (enable != 0),
    .search_en       (search_en != 0),
    .recentre_en     (recentre_en != 0),
    .relock          (relock != 0),
    .band_cfg        (4'(band_cfg)),
    .acq_cfg         (6'(acq_cfg)),
    .integ_cfg       (8'(integ_cfg)),
    .ratio_cfg       (6'(ratio_cfg)),
    .acq_alpha_shift (3'(acq_alpha_shift)),
    .acq_beta_shift  (2'(acq_beta_shift)),
    .step_a          (3'(step_a)),
    .alpha_shift_a   (4'(alpha_a)),
    .alpha_shift_b   (4'(alpha_b)),
    .alpha_shift_c   (4'(alpha_c)),
    .alpha_shift_t   (4'(alpha_t)),
    .units           (4'(units)),
    .reversals_a     (8'(reversals_a)),
    .reversals_b     (8'(reversals_b)),
    .reversals_c     (8'(reversals_c)),
    .dwell_a         (8'(dwell_a)),
    .dwell_b         (8'(dwell_b)),
    .dwell_c         (8'(dwell_c)),
    .lock_hold       (9'(lock_hold)),
    .lock_run        (6'(lock_run)),
    .loss_run        (7'(loss_run)),
    .band            (band),
    .acq             (acq),
    .gear            (gear),
    .beta            (beta),
    .dac             (dac),
    .trim            (trim),
    .lock            (lock),
    .lock_rise       (lock_rise),
    .lock_fall       (lock_fall),
    .state           (state),
    .integ_rail      (integ_rail),
    .dsm_clamped     (dsm_clamped),
    .integ_word      (integ_word),
    .ref_lost        (ref_lost),
    .dco_dead        (dco_dead),
    .band_fail       (band_fail),
    .fail_cause      (fail_cause),
    .timeout         (timeout),
    .timeout_gear    (timeout_gear),
    .timeouts        (timeouts),
    .recentring      (recentring)
  );

  assign unused = &{1'b0, trim, lock_rise, lock_fall, integ_rail, dsm_clamped, integ_word, ref_lost,
                     dco_dead, band_fail, fail_cause, timeout, timeout_gear, timeouts, recentring};

  assign dout = {state, lock, dac, beta, gear, acq, band};

endmodule
