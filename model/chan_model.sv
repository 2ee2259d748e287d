// Channel: far-end differential voltage by superposing the channel's step response on each driver transition.
`timescale 1ps/1fs
module chan_model #(
  parameter real UI_PS = 400.0
) (
  input  logic d,
  input  logic hs,
  input  real  lp_p_mv,      // LP drivers' pads, which the open far end follows
  input  real  lp_m_mv,
  input  real  vs_mv,
  input  real  rpu_ohm,
  input  real  rpd_ohm,
  output real  far_mv,
  output real  peak_ps
);
  `include "params.svh"

  localparam integer NMAX = 4096;
  localparam integer NEDGE = 256;

  real dt_ps;
  real step_v[NMAX];         // far end for a 1 V differential EMF step behind 100 Ohm
  integer n;
  bit  seen_dt, seen_n;
  bit  seen_step[NMAX];

  integer edge_tick[NEDGE];
  real edge_dv[NEDGE];
  integer edge_count;
  real settled_mv;
  real level_mv;
  bit  loaded;

  // PARAMETERS
  initial begin : read
    bit ok;
    string name;
    integer i, k, lag;
    real v, best, p;
    edge_count = 0;
    settled_mv = 0.0;
    level_mv = 0.0;
    far_mv = 0.0;
    peak_ps = 0.0;
    if ($test$plusargs("far_end=0")) disable read;
    params_open();
    forever begin
      params_next(ok, name, i, v);
      if (!ok) break;
      if (name == "chan_dt_ps") begin dt_ps = v; seen_dt = 1; end
      else if (name == "chan_n") begin n = $rtoi(v); seen_n = 1; end
      else if (name == "chan_step" && i >= 0 && i < NMAX) begin step_v[i] = v; seen_step[i] = 1; end
    end
    if (!seen_dt) params_missing("chan_dt_ps", 0);
    if (!seen_n) params_missing("chan_n", 0);
    if (n < 16 || n > NMAX) $fatal(1, "%m: chan_n %0d outside 16..%0d", n, NMAX);
    for (i = 0; i < n; i++) if (!seen_step[i]) params_missing("chan_step", i);

    // main cursor: peak of the one-UI pulse s(t) - s(t - UI)
    lag = $rtoi(UI_PS / dt_ps + 0.5);
    best = -1.0;
    for (k = lag; k < n; k++) begin
      p = step_v[k] - step_v[k - lag];
      if (p > best) begin best = p; peak_ps = k * dt_ps; end
    end
    loaded = 1;
  end

  // DRIVER EMF
  // A high pad is Vs through Rpu, a low one 0 V through Rpd, so the differential EMF is +-Vs behind Rpu + Rpd.
  // The step was taken behind 100 Ohm; the factor moves the divider into the 100 Ohm line to this source.
  function automatic real emf_mv();
    real k;
    if (!loaded || !hs || $isunknown(d)) return 0.0;
    k = 200.0 / (rpu_ohm + rpd_ohm + 100.0);
    return (d ? 1.0 : -1.0) * vs_mv * k;
  endfunction

  task automatic add_edge(input real dv_mv);
    integer i;
    // retire the oldest edge into the settled part when the list is full
    if (edge_count == NEDGE) begin
      settled_mv += edge_dv[0] * step_v[n - 1];
      for (i = 1; i < NEDGE; i++) begin edge_tick[i - 1] = edge_tick[i]; edge_dv[i - 1] = edge_dv[i]; end
      edge_count--;
    end
    edge_tick[edge_count] = $rtoi($realtime / dt_ps + 0.5);
    edge_dv[edge_count] = dv_mv;
    edge_count++;
  endtask

  always @(d or hs) begin
    real next_mv;
    next_mv = emf_mv();
    if (next_mv != level_mv) begin
      add_edge(next_mv - level_mv);
      level_mv = next_mv;
    end
  end

  // HS ENTRY
  // The line enters HS holding the LP pads' difference. It is kept in the settled part and taken out through the
  // channel's step, as the HS driver and the far-end termination discharge the line.
  always @(posedge hs)
    if (loaded && lp_p_mv != lp_m_mv) begin
      settled_mv += lp_p_mv - lp_m_mv;
      add_edge(-(lp_p_mv - lp_m_mv) / step_v[n - 1]);
    end

  // FAR END
  // Summed on a grid of dt while the HS driver is on or its last edges are still arriving, the LP pads' difference
  // otherwise. Edges are placed on the nearest grid point. Every launch sits at the same offset from the grid,
  // because wclk and the UI are whole multiples of dt, so this shifts all edges alike and adds no jitter.
  initial begin : far_end
    real sum;
    integer tick, i, keep, age;
    #(1);
    if (!loaded) disable far_end;
    forever begin
      if (edge_count == 0 && !hs) begin
        settled_mv = 0.0;
        level_mv = emf_mv();
        far_mv = lp_p_mv - lp_m_mv;
        @(hs or lp_p_mv or lp_m_mv);
        if (!hs) continue;
      end
      #(($rtoi($realtime / dt_ps) + 1) * dt_ps - $realtime);
      tick = $rtoi($realtime / dt_ps + 0.5);
      keep = 0;
      sum = 0.0;
      for (i = 0; i < edge_count; i++) begin
        age = tick - edge_tick[i];
        if (age >= n)
          settled_mv += edge_dv[i] * step_v[n - 1];
        else begin
          if (age >= 0) sum += edge_dv[i] * step_v[age];
          edge_tick[keep] = edge_tick[i];
          edge_dv[keep] = edge_dv[i];
          keep++;
        end
      end
      edge_count = keep;
      far_mv = settled_mv + sum;
    end
  end
endmodule
