// LP driver: full-swing levels reached with the measured edges, its output impedance, high-Z when off.
`timescale 1ps/1fs
module lpdrv_model #(
  parameter real STEP_PS = 100.0
) (
  input  logic d,
  input  logic en,
  output real  pad_mv,
  output real  zout_ohm
);
  `include "params.svh"

  localparam real LN9 = 2.1972245773;
  localparam real SETTLED_MV = 1e-3;

  real voh_mv, vol_mv, rise_ns, fall_ns, z_ohm;
  bit  seen_voh, seen_vol, seen_rise, seen_fall, seen_z;
  bit  loaded;

  // PARAMETERS
  initial begin : read
    bit ok;
    string name;
    integer i;
    real v;
    if ($test$plusargs("far_end=0")) disable read;
    params_open();
    forever begin
      params_next(ok, name, i, v);
      if (!ok) break;
      if (name == "lp_voh_mv") begin voh_mv = v; seen_voh = 1; end
      else if (name == "lp_vol_mv") begin vol_mv = v; seen_vol = 1; end
      else if (name == "lp_rise_ns") begin rise_ns = v; seen_rise = 1; end
      else if (name == "lp_fall_ns") begin fall_ns = v; seen_fall = 1; end
      else if (name == "lp_zout_ohm") begin z_ohm = v; seen_z = 1; end
    end
    if (!seen_voh) params_missing("lp_voh_mv", 0);
    if (!seen_vol) params_missing("lp_vol_mv", 0);
    if (!seen_rise) params_missing("lp_rise_ns", 0);
    if (!seen_fall) params_missing("lp_fall_ns", 0);
    if (!seen_z) params_missing("lp_zout_ohm", 0);
    if (rise_ns <= 0.0 || fall_ns <= 0.0 || z_ohm <= 0.0 || voh_mv <= vol_mv)
      $fatal(1, "%m: LP parameters out of range (edges %f/%f ns, %f Ohm, levels %f/%f mV)",
             rise_ns, fall_ns, z_ohm, vol_mv, voh_mv);
    loaded = 1;
  end

  // OUTPUT
  // The driver is an RC source into the line, so the pad settles exponentially and a 10-90 % edge lasts ln 9
  // time constants. Off, the line keeps its charge: the pad holds its last level.
  // Stepping stops once the pad is within SETTLED_MV of its level, where it is set to the level. Rounding could
  // otherwise hold it an ulp away and keep a 100 ps event stream going through every LP state of a long run.
  function automatic bit driving();
    return en === 1'b1 && (d === 1'b0 || d === 1'b1);
  endfunction

  initial begin
    real level_mv, tau_ps;
    pad_mv = 0.0;
    zout_ohm = 1e9;
    wait (loaded);
    forever begin
      zout_ohm = driving() ? z_ohm : 1e9;
      level_mv = d ? voh_mv : vol_mv;
      if (!driving() || pad_mv == level_mv)
        @(d or en);
      else if (pad_mv - level_mv < SETTLED_MV && level_mv - pad_mv < SETTLED_MV)
        pad_mv = level_mv;
      else begin
        #(STEP_PS);
        if (driving()) begin
          level_mv = d ? voh_mv : vol_mv;
          tau_ps = 1000.0 * (d ? rise_ns : fall_ns) / LN9;
          pad_mv = level_mv + (pad_mv - level_mv) * $exp(-STEP_PS / tau_ps);
        end
      end
    end
  end
endmodule
