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
  initial begin
    pad_mv = 0.0;
    zout_ohm = 1e9;
    wait (loaded);
    forever begin
      if (en === 1'b1 && (d === 1'b0 || d === 1'b1)) begin
        zout_ohm = z_ohm;
        if (d)
          pad_mv = voh_mv + (pad_mv - voh_mv) * $exp(-STEP_PS / (1000.0 * rise_ns / LN9));
        else
          pad_mv = vol_mv + (pad_mv - vol_mv) * $exp(-STEP_PS / (1000.0 * fall_ns / LN9));
      end else
        zout_ohm = 1e9;
      #(STEP_PS);
    end
  end
endmodule
