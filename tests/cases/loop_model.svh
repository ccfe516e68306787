// loop_model.svh: a per-cycle stand-in for the DCO, divider and bang-bang detector, for the unit
// benches of the logic (not a real-number model of the blocks: tb/ and model/ hold those).
// Capacitance in units of Csw at 4 GHz: Csw = M_CBASE + M_BAND * band + M_FINE * fine +
// M_PROP * prop (the design plan of cells/csw_bank.sp: band step 11.8 %, fine LSB 0.0175 %, prop 0.01 %; band 0
// fastest, a larger code slower), and T_fb = m_k_ps * Csw. The phase error e (feedback edge
// minus reference edge, ps) grows by T_fb - T_ref each reference cycle, plus optional Gaussian
// phase noise; a phase-frequency detector keeps its sign through cycle slips, so e is folded into
// (-T_ref, T_ref) keeping its sign. sgn = (e > 0): the feedback lags. m_tau_ps > 0 puts the
// FLL's lag in: the capacitance acts through a first-order lag of that time constant. The model advances at the
// rising edge of clk, so sgn is settled at the falling edge, where the logic reads it.
// Include inside a bench module that declares: logic clk, sgn, prop; logic [2:0] band;
// logic [9:0] fine.
localparam real M_TREF_PS = 4000.0;   // 250 MHz
localparam real M_BAND    = 0.118;
localparam real M_FINE    = 0.000175;
localparam real M_PROP    = 0.0001;
localparam real M_CBASE   = 1.0 - 2.0 * M_BAND - 512.0 * M_FINE;   // Csw = 1 at band 2, fine 512
real    m_k_ps     = M_TREF_PS;
real    m_e_ps     = 0.0;
real    m_noise_ps = 0.0;
real    m_tau_ps   = 0.0;      // FLL lag: the capacitance acts through a first-order lag (0: none)
real    m_c_eff    = -1.0;
integer m_seed     = 1;
bit     m_enable   = 1'b1;     // 0: the bench drives sgn itself

function automatic real m_csw(input real b, input real f, input real p);
  return M_CBASE + M_BAND * b + M_FINE * f + M_PROP * p;
endfunction

// Place the target: the feedback period equals T_ref at band b, fine code f (a real number, so a
// target between codes or beyond the fine range can be asked for), prop 1/2.
task automatic m_target(input real b, input real f);
  m_k_ps = M_TREF_PS / m_csw(b, f, 0.5);
endtask

always @(posedge clk) if (m_enable) begin
  if (m_tau_ps <= 0.0 || m_c_eff < 0.0) m_c_eff = m_csw(band, fine, prop);
  else m_c_eff = m_c_eff + (m_csw(band, fine, prop) - m_c_eff) * (1.0 - $exp(-M_TREF_PS / m_tau_ps));
  m_e_ps = m_e_ps + m_k_ps * m_c_eff - M_TREF_PS;
  if (m_noise_ps > 0.0) m_e_ps = m_e_ps + m_noise_ps * $dist_normal(m_seed, 0, 1000) / 1000.0;
  while (m_e_ps >= M_TREF_PS) m_e_ps = m_e_ps - M_TREF_PS;
  while (m_e_ps <= -M_TREF_PS) m_e_ps = m_e_ps + M_TREF_PS;
  sgn <= (m_e_ps > 0.0);
end
