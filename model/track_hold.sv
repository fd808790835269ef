module track_hold_model (
    input  logic tick,
    input  logic clk,
    input  logic adc_switching,
    input  real  signal,
    input  real  source_resistance,
    output real  vout,
    output real  c,
    output real  adc_top,
    output logic p1,
    output logic p1a,
    output logic p2
);

    // the bench's units, the model itself counts ticks
    timeunit 1s;
    timeprecision 1fs;

`include "model_parameters.svh"

    // time step and fixed levels
    localparam real DT = 2e-12;
    localparam real VREF = 0.5;
    localparam real OUT_REST = 0.9;
    localparam real V_MID = 0.9;
    localparam real G2_SPAN = 0.4;

    // grids of the measured curves
    localparam real VID_FIRST = -0.4;
    localparam real VID_STEP = 0.025;
    localparam real N1_FIRST = -0.32;
    localparam real N1_STEP = 0.02;
    localparam real LEVEL_FIRST = 0.5;
    localparam real LEVEL_STEP = 0.025;

    // c's own offset, so that c - vout is c_offset at OUT_REST with Rd in place
    localparam real V_COMP = c_offset + (c_offset / rd) * (1.0 + gm6c / gm6) / g2c;

    // inverse plate capacitances, main sampler
    localparam real DET = c_a * c_b + cs * (c_a + c_b);
    localparam real INV_AA = (c_b + cs) / DET;
    localparam real INV_AB = cs / DET;
    localparam real INV_BB = (c_a + cs) / DET;

    // inverse plate capacitances, replica
    localparam real DET_R = c_ar * c_br + csr * (c_ar + c_br);
    localparam real INV_R_AA = (c_br + csr) / DET_R;
    localparam real INV_R_AB = csr / DET_R;
    localparam real INV_R_BB = (c_ar + csr) / DET_R;

    // phase delays in ticks
    localparam int TICKS_P1A = int'(t_p1a / DT);
    localparam int TICKS_P1 = int'(t_p1 / DT);
    localparam int TICKS_P2 = int'(t_p2 / DT);
    localparam int TICKS_P2_FALL = int'(t_p2_fall / DT);
    localparam int TICKS_P1_RISE = int'(t_p1_rise / DT);

    // the ADC's switch, away from 1 ns after clk rises to 25 ns before the 100 ns track ends
    localparam real T_ADC_LEAVE = 1e-9;
    localparam real T_ADC_JOIN = 75e-9;
    localparam int TICKS_ADC_LEAVE = int'(T_ADC_LEAVE / DT);
    localparam int TICKS_ADC_JOIN = int'(T_ADC_JOIN / DT);

    // the edge counter stops here, far past every delay
    localparam int TICKS_SETTLED = 1 << 30;

    // start state, track at 0.5 V
    real dn1 = 0.0;
    real i1_lagged = 0.0;
    real vcc = -(VREF + c_offset);
    real out = VREF;
    real comp = VREF + c_offset;
    real top = VREF;
    real a = VREF;
    real b = VREF;
    real ar = VREF;
    real br = VREF + c_offset;
    real vin = VREF;
    logic clk_last = 1'b1;
    int since = TICKS_SETTLED;
    logic p1_last = 1'b1;
    logic p1a_last = 1'b1;
    logic p2_last = 1'b0;
    logic load_last = 1'b1;

    assign vout = out;
    assign c = comp;
    assign adc_top = top;
    assign p1 = p1_last;
    assign p1a = p1a_last;
    assign p2 = p2_last;

    initial begin
        if (TICKS_P1A < 0 || TICKS_P1 < 0 || TICKS_P2 < 0 || TICKS_P2_FALL < 0 || TICKS_P1_RISE < 0)
            $fatal(1, "a phase delay is negative: t_p1a %g, t_p1 %g, t_p2 %g, t_p2_fall %g, t_p1_rise %g s",
                t_p1a, t_p1, t_p2, t_p2_fall, t_p1_rise);
    end

    // a measured curve on its uniform grid of 33 points, quadratic through the three nearest,
    // held at its ends; quadratic so that the slope at rest is the centred difference
    function automatic real lookup(real points [33], real first, real step, real x);
        real position, t;
        int k;
        position = (x - first) / step;
        if (position < 0.0)
            position = 0.0;
        if (position > 32.0)
            position = 32.0;
        k = int'($floor(position + 0.5));
        if (k < 1)
            k = 1;
        if (k > 31)
            k = 31;
        t = position - k;
        return points[k] + 0.5 * t * (points[k + 1] - points[k - 1])
            + 0.5 * t * t * (points[k + 1] - 2.0 * points[k] + points[k - 1]);
    endfunction

    // charge terms about the middle of the range
    function automatic real quadratic(real q0, real q1, real q2, real v);
        return q0 + q1 * (v - V_MID) + q2 * (v - V_MID) * (v - V_MID);
    endfunction

    // forward Euler, one tick a step
    always_ff @(posedge tick) begin : step
        int elapsed;
        logic p1_now, p1a_now, p2_now, load_now;
        real q_b;
        real out_start, comp_start, a_start, b_start, ar_start, br_start;
        real c_out_node;
        real r1, r1r, r3, r3r;
        real c_vin, g_s1, g_s1r, vin_now;
        real vid, z, i_cc, i_out_stage, i_comp_stage, g2;
        real i_s1, i_s2, i_s3, i_s1r, i_s2r, i_s3r;
        real dn1_rate, i1_rate, vcc_rate, out_rate, comp_rate, a_rate, b_rate, ar_rate, br_rate;

        // phases for this step, from clk and the ticks since its last edge
        elapsed = clk == clk_last ? since : 0;
        if (clk) begin
            p2_now = p2_last && elapsed < TICKS_P2_FALL;
            p1_now = p1_last || elapsed >= TICKS_P1_RISE;
            p1a_now = p1a_last || elapsed >= TICKS_P1_RISE;
        end else begin
            p1a_now = p1a_last && elapsed < TICKS_P1A;
            p1_now = p1_last && elapsed < TICKS_P1;
            p2_now = p2_last || elapsed >= TICKS_P2;
        end
        load_now = !adc_switching || !clk || elapsed < TICKS_ADC_LEAVE || elapsed >= TICKS_ADC_JOIN;
        c_out_node = load_now ? c_out + c_load : c_out;

        // charge steps as p1a falls
        q_b = quadratic(q_b_0, q_b_1, q_b_2, vin);
        a_start = a;
        b_start = b;
        ar_start = ar;
        br_start = br;
        if (p1a_last && !p1a_now) begin
            a_start = a + INV_AB * q_b;
            b_start = b + INV_BB * q_b;
            ar_start = ar + INV_R_AB * q_br;
            br_start = br + INV_R_BB * q_br;
        end

        // the load rejoins vout, charge sharing
        out_start = out;
        if (load_now && !load_last)
            out_start = (c_out * out + c_load * top) / (c_out + c_load);

        // charge steps as p2 rises, taken at the middle of each switch's two ends, since the
        // bench measured them with both ends at one level
        comp_start = comp;
        if (p2_now && !p2_last) begin
            out_start = out_start + quadratic(q_out_p2_0, q_out_p2_1, q_out_p2_2, 0.5 * (a + out_start))
                / c_out_node;
            comp_start = comp + quadratic(q_c_p2_0, q_c_p2_1, q_c_p2_2, 0.5 * (ar + comp)) / c_comp;
        end

        // vin behind the source, its own load and the two S1 paths, by backward Euler on its
        // node, because S1's few ohms make it far stiffer than the 2 ps step allows explicitly
        r1 = lookup(r_s1, LEVEL_FIRST, LEVEL_STEP, vin);
        r1r = lookup(r_s1r, LEVEL_FIRST, LEVEL_STEP, vin);
        c_vin = p1_now ? lookup(c_vin_track, LEVEL_FIRST, LEVEL_STEP, vin) : lookup(c_vin_hold, LEVEL_FIRST, LEVEL_STEP, vin);
        g_s1 = p1_now ? 1.0 / r1 : 0.0;
        g_s1r = p1_now ? 1.0 / r1r : 0.0;
        vin_now = (c_vin / DT * vin + signal / source_resistance + g_s1 * a_start + g_s1r * ar_start)
            / (c_vin / DT + 1.0 / source_resistance + g_s1 + g_s1r);

        // amplifier
        vid = VREF - b_start;
        z = dn1 - vcc;
        i_cc = (z - comp_start) / rz;
        i_out_stage = lookup(i6, N1_FIRST, N1_STEP, dn1);
        i_comp_stage = lookup(i6c, N1_FIRST, N1_STEP, dn1);
        g2 = g2_low + (g2_high - g2_low) * (out_start - OUT_REST) / G2_SPAN;
        if (g2 < g2_low / 10.0)
            g2 = g2_low / 10.0;

        // switch currents, into vout and c
        r3 = lookup(r_s3, LEVEL_FIRST, LEVEL_STEP, out_start);
        r3r = lookup(r_s3r, LEVEL_FIRST, LEVEL_STEP, comp_start);
        i_s1 = g_s1 * (vin_now - a_start);
        i_s2 = p1a_now ? (b_start - out_start) / r_s2 : 0.0;
        i_s3 = p2_now ? (a_start - out_start) / r3 : 0.0;
        i_s1r = g_s1r * (vin_now - ar_start);
        i_s2r = p1a_now ? (br_start - comp_start) / r_s2r : 0.0;
        i_s3r = p2_now ? (ar_start - comp_start) / r3r : 0.0;

        // node equations
        dn1_rate = (-i1_lagged - g1 * dn1 - i_cc) / c1;
        i1_rate = (lookup(i1, VID_FIRST, VID_STEP, vid) - i1_lagged) / tau_first;
        vcc_rate = i_cc / cc;
        out_rate = (i_out_stage - g2 * (out_start - OUT_REST) + (comp_start - out_start) / rd + i_s3 + i_s2) / c_out_node;
        comp_rate = (i_comp_stage - g2c * (comp_start - OUT_REST - V_COMP) + i_cc + (out_start - comp_start) / rd
            + i_s3r + i_s2r) / c_comp;
        a_rate = INV_AA * (i_s1 - i_s3) - INV_AB * i_s2;
        b_rate = INV_AB * (i_s1 - i_s3) - INV_BB * i_s2;
        ar_rate = INV_R_AA * (i_s1r - i_s3r) - INV_R_AB * i_s2r;
        br_rate = INV_R_AB * (i_s1r - i_s3r) - INV_R_BB * i_s2r;

        // new state
        dn1 <= dn1 + DT * dn1_rate;
        i1_lagged <= i1_lagged + DT * i1_rate;
        vcc <= vcc + DT * vcc_rate;
        out <= out_start + DT * out_rate;
        comp <= comp_start + DT * comp_rate;
        top <= load_now ? out_start + DT * out_rate : VREF;
        a <= a_start + DT * a_rate;
        b <= b_start + DT * b_rate;
        ar <= ar_start + DT * ar_rate;
        br <= br_start + DT * br_rate;
        vin <= vin_now;
        clk_last <= clk;
        since <= elapsed < TICKS_SETTLED ? elapsed + 1 : TICKS_SETTLED;
        p1_last <= p1_now;
        p1a_last <= p1a_now;
        p2_last <= p2_now;
        load_last <= load_now;
    end

endmodule
