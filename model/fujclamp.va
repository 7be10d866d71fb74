// ------------------------------------------------------------------
// fujclamp.va   behavioural model of the fujclamp rail clamp
// ------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module fujclamp_model(vdd, vss, vssc, g);
    inout vdd, vss, vssc, g;
    electrical vdd, vss, vssc, g;
    electrical rail, j1, n1, j2, n2, d, s, src, x;

    // ------------------------------------------------------------------
    // buses and wiring, from the top's estimates
    // ------------------------------------------------------------------
    parameter real r_rail  = 0.3    from (0:inf);
    parameter real r_gnd   = 0.2    from (0:inf);
    parameter real c_rail  = 0.5e-12 from [0:inf);   // wiring and trigger
    parameter real c_node  = 0.3e-12 from [0:inf);

    // ------------------------------------------------------------------
    // one string diode, all its units in parallel
    // ------------------------------------------------------------------
    parameter real is_d    = 1e-6   from (0:inf);
    parameter real n_d     = 2.0    from (0:inf);
    parameter real rs_d    = 0.5    from (0:inf);
    parameter real c_d     = 1e-12  from [0:inf);   // anode to cathode
    parameter real c_well  = 1e-12  from [0:inf);   // cathode to substrate

    // ------------------------------------------------------------------
    // switch array, all its units: channel between series parts
    // ------------------------------------------------------------------
    parameter real kp      = 1.0    from (0:inf);   // A/V^2
    parameter real vth     = 0.7;
    parameter real theta   = 0.1    from [0:inf);   // mobility reduction, 1/V
    parameter real vc      = 2.0    from (0:inf);   // velocity saturation, V
    parameter real lambda  = 0.05   from [0:inf);   // channel-length modulation, 1/V
    parameter real rs_sw   = 0.4    from (0:inf);   // source and drain together
    parameter real n_sw    = 1.5    from (0:inf);   // slope of the overdrive's tail
    parameter real c_drain = 1e-12  from [0:inf);
    parameter real c_gate  = 7.5e-12 from (0:inf);

    // ------------------------------------------------------------------
    // trigger: detector, trip and buffer
    // ------------------------------------------------------------------
    parameter real tau_det = 1e-6   from (0:inf);
    parameter real lag_trip = 0.8   from (0:inf);   // rail above X at the trip, V
    parameter real w_trip  = 0.05   from (0:inf);   // width of the trip, V
    parameter real t_buf   = 1e-9   from (0:inf);

    // The detector's state node carries this capacitance, so that its
    // current stays near the circuit's own.
    parameter real c_state = 1e-12  from (0:inf);

    real vj1, vj2, drive, vgs, vds, vov, vdsat, ratio, vde, ids, fired;

    analog begin
        // buses
        I(vdd, rail) <+ V(vdd, rail) / r_rail;
        I(src, vssc) <+ V(src, vssc) / r_gnd;
        I(rail, vss) <+ c_rail * ddt(V(rail, vss));

        // string: junction, series part, capacitance
        vj1 = V(rail, j1);
        vj2 = V(n1, j2);
        I(rail, j1) <+ is_d * (limexp(vj1 / (n_d * $vt)) - 1);
        I(n1, j2)   <+ is_d * (limexp(vj2 / (n_d * $vt)) - 1);
        I(j1, n1)   <+ V(j1, n1) / rs_d;
        I(j2, n2)   <+ V(j2, n2) / rs_d;
        I(rail, n1) <+ c_d * ddt(V(rail, n1));
        I(n1, n2)   <+ c_d * ddt(V(n1, n2));
        I(n1, vss)  <+ (c_well + c_node) * ddt(V(n1, vss));
        I(n2, vss)  <+ (c_well + c_node + c_drain) * ddt(V(n2, vss));

        // switch: overdrive, saturation, current
        I(n2, d)  <+ V(n2, d) / (0.5 * rs_sw);
        I(s, src) <+ V(s, src) / (0.5 * rs_sw);
        // The channel is symmetric: the lower of d and s is its source.
        vds = abs(V(d, s));
        vgs = V(d, s) >= 0 ? V(g, s) : V(g, d);
        // Overdrive, smooth through the threshold. exp and not limexp: limexp
        // turns linear at a large argument and took 0.2 V off a 4 V gate.
        drive = (vgs - vth) / (n_sw * $vt);
        if (drive > 0)
            vov = n_sw * $vt * (drive + ln(1 + exp(-drive)));
        else
            vov = n_sw * $vt * ln(1 + exp(drive));
        vdsat = vov * vc / (vov + vc);
        ratio = (vds / vdsat) * (vds / vdsat);
        vde   = vds / sqrt(sqrt(1 + ratio * ratio));
        ids   = kp * (vov - 0.5 * vde) * vde / ((1 + theta * vov) * (1 + vde / vc)) * (1 + lambda * vds);
        if (V(d, s) < 0)
            ids = -ids;
        I(d, s) <+ ids;

        // detector: first-order lag of the rail
        I(x, vss) <+ c_state * ddt(V(x, vss)) + c_state * (V(x, vss) - V(rail, vss)) / tau_det;

        // gate: charged from the rail while the rail stands above X by the trip
        fired = 1 / (1 + limexp((lag_trip - V(rail, x)) / w_trip));
        I(g, vss)   <+ c_gate * ddt(V(g, vss));
        I(rail, g)  <+ fired * c_gate / t_buf * V(rail, g);
        I(g, vss)   <+ (1 - fired) * c_gate / t_buf * V(g, vss);
    end
endmodule
