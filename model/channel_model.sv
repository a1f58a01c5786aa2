// =============================================================================
// channel_model.sv  Timed real-number model of the isolation channel
// =============================================================================

`timescale 1ns / 1ps

// The defaults are the typical corner's, as bench model prints them at
// typical, and the row model_defaults_tpd holds the model on them to the
// transistors; the datasheet gives every corner's.
module channel_model #(
    // transmit path, data_in at 0.6 V to the top plate at half swing
    parameter real TX_DELAY_RISE_NS  = 1.29013,
    parameter real TX_DELAY_FALL_NS  = 1.33606,
    parameter real TX_EDGE_NS        = 1.17492,   // top plate, 10% to 90%

    // barrier divider, node and replica network
    parameter real DIVIDER           = 0.199476,  // C_s / (C_s + C_node), plate pulse
    parameter real GROUND_DIVIDER    = 0.181721,  // the same, ground's steady shift
    parameter real TAU_NS            = 2.07145,   // R (C_s + C_node)
    parameter real LINE_R_KOHM       = 5.026,     // node and replica resistors

    // comparators, trip distance from the replica, and delay from the
    // moment that this model's node reaches it, at the tap's rest level
    parameter real TRIP_RISE_MV      = 113.282,
    parameter real TRIP_FALL_MV      = 112.652,
    parameter real COMPARE_RISE_NS   = 2.14326,
    parameter real COMPARE_FALL_NS   = 2.20002,

    // comparator delay added at input common mode COMPARE_LOW_V +
    // k * COMPARE_PITCH_V from the tap's rest level, and the span in which
    // the comparators decide at all
    parameter real COMPARE_LOW_V     = -0.9,
    parameter real COMPARE_PITCH_V   = 0.15,
    parameter real COMPARE_EXTRA_0_NS  = 0.199842,
    parameter real COMPARE_EXTRA_1_NS  = 0.072857,
    parameter real COMPARE_EXTRA_2_NS  = 0.0339071,
    parameter real COMPARE_EXTRA_3_NS  = 0.0190451,
    parameter real COMPARE_EXTRA_4_NS  = 0.0117957,
    parameter real COMPARE_EXTRA_5_NS  = 0.006863,
    parameter real COMPARE_EXTRA_6_NS  = 0.0,
    parameter real COMPARE_EXTRA_7_NS  = -0.00197878,
    parameter real COMPARE_EXTRA_8_NS  = -0.00373438,
    parameter real COMPARE_EXTRA_9_NS  = -0.00784603,
    parameter real COMPARE_EXTRA_10_NS = -0.0108061,
    parameter real COMPARE_FLOOR_V   = -0.9,
    parameter real COMPARE_CEILING_V = 0.6,

    // C-element and its buffer into 2 pF, from the later comparator
    parameter real CELEMENT_RISE_NS  = 0.821189,
    parameter real CELEMENT_FALL_NS  = 0.85707,
    parameter real SET_DELAY_NS      = 1.27183,   // force_high to data_out

    // bias tap, its rest as a share of vdd_rx, its static move at current
    // (k - 4) * TAP_CURRENT_STEP_MA into it, and its first answer to a step
    parameter real TAP_SHARE         = 0.597298,
    parameter real TAP_CURRENT_STEP_MA = 0.3,
    parameter real TAP_MOVE_0_MV     = -4.86276,
    parameter real TAP_MOVE_1_MV     = -3.99937,
    parameter real TAP_MOVE_2_MV     = -2.9995,
    parameter real TAP_MOVE_3_MV     = -1.73836,
    parameter real TAP_MOVE_4_MV     = 0.0,
    parameter real TAP_MOVE_5_MV     = 1.80634,
    parameter real TAP_MOVE_6_MV     = 2.80386,
    parameter real TAP_MOVE_7_MV     = 3.43037,
    parameter real TAP_MOVE_8_MV     = 3.93835,
    parameter real TAP_SPIKE_OHM     = 262.543,   // peak over a current step
    parameter real TAP_SPIKE_NS      = 2.32,      // step to peak

    // receive supply below which the comparators do not pass data
    parameter real VDD_RX_MIN        = 1.2351,

    parameter real STEP_NS           = 0.01
) (
    // transmit side
    input  logic data_in,
    input  logic clock_tx,
    input  logic reset_tx_n,
    input  real  vdd_tx,

    // receive side
    input  logic clock_rx,
    input  logic reset_rx_n,
    input  real  vdd_rx,
    output logic data_out,

    // transmit ground against receive ground
    input  real  ground_shift
);

    localparam real RAMP_NS = TX_EDGE_NS / 0.8;

    // -------------------------------------------------------------------------
    // Refresh encoder and watchdog, the RTL itself
    // -------------------------------------------------------------------------

    logic line_p;
    logic line_n;
    logic monitor_p;
    logic monitor_n;
    logic force_high;

    tx_refresh refresh (
        .clock(clock_tx), .reset_n(reset_tx_n), .data(data_in),
        .line_p(line_p), .line_n(line_n));

    rx_watchdog watchdog (
        .clock(clock_rx), .reset_n(reset_rx_n),
        .monitor_p(monitor_p), .monitor_n(monitor_n), .force_high(force_high));

    // -------------------------------------------------------------------------
    // Analog lane on its bias tap
    // -------------------------------------------------------------------------
    // A lane reports the current that its node and replica resistors return
    // to the tap; a channel of several lanes sums them into one channel_tap.

    real tap_voltage;
    real tap_current;

    channel_lane #(
        .TX_DELAY_RISE_NS(TX_DELAY_RISE_NS), .TX_DELAY_FALL_NS(TX_DELAY_FALL_NS), .TX_EDGE_NS(TX_EDGE_NS),
        .DIVIDER(DIVIDER), .GROUND_DIVIDER(GROUND_DIVIDER), .TAU_NS(TAU_NS), .LINE_R_KOHM(LINE_R_KOHM),
        .TRIP_RISE_MV(TRIP_RISE_MV), .TRIP_FALL_MV(TRIP_FALL_MV),
        .COMPARE_RISE_NS(COMPARE_RISE_NS), .COMPARE_FALL_NS(COMPARE_FALL_NS),
        .COMPARE_LOW_V(COMPARE_LOW_V), .COMPARE_PITCH_V(COMPARE_PITCH_V),
        .COMPARE_EXTRA_0_NS(COMPARE_EXTRA_0_NS), .COMPARE_EXTRA_1_NS(COMPARE_EXTRA_1_NS),
        .COMPARE_EXTRA_2_NS(COMPARE_EXTRA_2_NS), .COMPARE_EXTRA_3_NS(COMPARE_EXTRA_3_NS),
        .COMPARE_EXTRA_4_NS(COMPARE_EXTRA_4_NS), .COMPARE_EXTRA_5_NS(COMPARE_EXTRA_5_NS),
        .COMPARE_EXTRA_6_NS(COMPARE_EXTRA_6_NS), .COMPARE_EXTRA_7_NS(COMPARE_EXTRA_7_NS),
        .COMPARE_EXTRA_8_NS(COMPARE_EXTRA_8_NS), .COMPARE_EXTRA_9_NS(COMPARE_EXTRA_9_NS),
        .COMPARE_EXTRA_10_NS(COMPARE_EXTRA_10_NS),
        .COMPARE_FLOOR_V(COMPARE_FLOOR_V), .COMPARE_CEILING_V(COMPARE_CEILING_V),
        .CELEMENT_RISE_NS(CELEMENT_RISE_NS), .CELEMENT_FALL_NS(CELEMENT_FALL_NS),
        .SET_DELAY_NS(SET_DELAY_NS), .TAP_SHARE(TAP_SHARE), .VDD_RX_MIN(VDD_RX_MIN), .STEP_NS(STEP_NS)
    ) lane (
        .line_p(line_p), .line_n(line_n), .vdd_tx(vdd_tx), .ground_shift(ground_shift),
        .vdd_rx(vdd_rx), .tap_voltage(tap_voltage), .tap_current(tap_current),
        .force_high(force_high), .monitor_p(monitor_p), .monitor_n(monitor_n), .data_out(data_out));

    channel_tap #(
        .TAP_SHARE(TAP_SHARE), .TAP_CURRENT_STEP_MA(TAP_CURRENT_STEP_MA),
        .TAP_MOVE_0_MV(TAP_MOVE_0_MV), .TAP_MOVE_1_MV(TAP_MOVE_1_MV), .TAP_MOVE_2_MV(TAP_MOVE_2_MV),
        .TAP_MOVE_3_MV(TAP_MOVE_3_MV), .TAP_MOVE_4_MV(TAP_MOVE_4_MV), .TAP_MOVE_5_MV(TAP_MOVE_5_MV),
        .TAP_MOVE_6_MV(TAP_MOVE_6_MV), .TAP_MOVE_7_MV(TAP_MOVE_7_MV), .TAP_MOVE_8_MV(TAP_MOVE_8_MV),
        .TAP_SPIKE_OHM(TAP_SPIKE_OHM), .TAP_SPIKE_NS(TAP_SPIKE_NS), .STEP_NS(STEP_NS)
    ) tap (
        .vdd_rx(vdd_rx), .current(tap_current), .voltage(tap_voltage));

endmodule


// =============================================================================
// Bias tap shared by every lane
// =============================================================================
// The tap sits at TAP_SHARE of vdd_rx and moves by a static curve of the
// summed lane current, read from a block run of the bias, plus the buffer's
// late answer to a change of that current:
//     tap = TAP_SHARE * vdd_rx + move(i) + TAP_SPIKE_OHM * e * (i1 - i2)
// where i1 follows i and i2 follows i1, each through TAP_SPIKE_NS, so that a
// step of current peaks TAP_SPIKE_OHM times the step high after TAP_SPIKE_NS.
// The curve is extended beyond its ends by its outer segments.

module channel_tap #(
    parameter real TAP_SHARE           = 0.597298,
    parameter real TAP_CURRENT_STEP_MA = 0.3,
    parameter real TAP_MOVE_0_MV       = -4.86276,
    parameter real TAP_MOVE_1_MV       = -3.99937,
    parameter real TAP_MOVE_2_MV       = -2.9995,
    parameter real TAP_MOVE_3_MV       = -1.73836,
    parameter real TAP_MOVE_4_MV       = 0.0,
    parameter real TAP_MOVE_5_MV       = 1.80634,
    parameter real TAP_MOVE_6_MV       = 2.80386,
    parameter real TAP_MOVE_7_MV       = 3.43037,
    parameter real TAP_MOVE_8_MV       = 3.93835,
    parameter real TAP_SPIKE_OHM       = 262.543,
    parameter real TAP_SPIKE_NS        = 2.32,
    parameter real STEP_NS             = 0.01
) (
    input  real vdd_rx,
    input  real current,      // A, summed over the lanes, into the tap
    output real voltage
);

    function automatic real move_at(input int index);
        case (index)
            0:       return TAP_MOVE_0_MV;
            1:       return TAP_MOVE_1_MV;
            2:       return TAP_MOVE_2_MV;
            3:       return TAP_MOVE_3_MV;
            4:       return TAP_MOVE_4_MV;
            5:       return TAP_MOVE_5_MV;
            6:       return TAP_MOVE_6_MV;
            7:       return TAP_MOVE_7_MV;
            default: return TAP_MOVE_8_MV;
        endcase
    endfunction

    function automatic real static_move(input real amps);
        real position;
        int  below;
        position = amps * 1e3 / TAP_CURRENT_STEP_MA + 4.0;
        below = $floor(position);
        if (below < 0) below = 0;
        if (below > 7) below = 7;
        return (move_at(below) + (position - below) * (move_at(below + 1) - move_at(below))) * 1e-3;
    endfunction

    real follow;
    real first = 0.0;
    real second = 0.0;
    initial follow = 1.0 - $exp(-STEP_NS / TAP_SPIKE_NS);

    // The tap steps half a step after the lanes, so that within a step every
    // lane reads the tap of the step before and the tap reads every lane's
    // current of this step, whatever order the simulator takes.
    initial begin
        voltage = 0.0;
        #(STEP_NS / 2);
        forever begin
            first = first + (current - first) * follow;
            second = second + (first - second) * follow;
            voltage = TAP_SHARE * vdd_rx + static_move(current) + TAP_SPIKE_OHM * $exp(1.0) * (first - second);
            #(STEP_NS);
        end
    end

endmodule


// =============================================================================
// One lane: transmit plates, barrier, nodes, replicas, comparators, C-element
// =============================================================================

module channel_lane #(
    parameter real TX_DELAY_RISE_NS    = 1.29013,
    parameter real TX_DELAY_FALL_NS    = 1.33606,
    parameter real TX_EDGE_NS          = 1.17492,
    parameter real DIVIDER             = 0.199476,
    parameter real GROUND_DIVIDER      = 0.181721,
    parameter real TAU_NS              = 2.07145,
    parameter real LINE_R_KOHM         = 5.026,
    parameter real TRIP_RISE_MV        = 113.282,
    parameter real TRIP_FALL_MV        = 112.652,
    parameter real COMPARE_RISE_NS     = 2.14326,
    parameter real COMPARE_FALL_NS     = 2.20002,
    parameter real COMPARE_LOW_V       = -0.9,
    parameter real COMPARE_PITCH_V     = 0.15,
    parameter real COMPARE_EXTRA_0_NS  = 0.199842,
    parameter real COMPARE_EXTRA_1_NS  = 0.072857,
    parameter real COMPARE_EXTRA_2_NS  = 0.0339071,
    parameter real COMPARE_EXTRA_3_NS  = 0.0190451,
    parameter real COMPARE_EXTRA_4_NS  = 0.0117957,
    parameter real COMPARE_EXTRA_5_NS  = 0.006863,
    parameter real COMPARE_EXTRA_6_NS  = 0.0,
    parameter real COMPARE_EXTRA_7_NS  = -0.00197878,
    parameter real COMPARE_EXTRA_8_NS  = -0.00373438,
    parameter real COMPARE_EXTRA_9_NS  = -0.00784603,
    parameter real COMPARE_EXTRA_10_NS = -0.0108061,
    parameter real COMPARE_FLOOR_V     = -0.9,
    parameter real COMPARE_CEILING_V   = 0.6,
    parameter real CELEMENT_RISE_NS    = 0.821189,
    parameter real CELEMENT_FALL_NS    = 0.85707,
    parameter real SET_DELAY_NS        = 1.27183,
    parameter real TAP_SHARE           = 0.597298,
    parameter real VDD_RX_MIN          = 1.2351,
    parameter real STEP_NS             = 0.01
) (
    input  logic line_p,
    input  logic line_n,
    input  real  vdd_tx,
    input  real  ground_shift,
    input  real  vdd_rx,
    input  real  tap_voltage,
    output real  tap_current,
    input  logic force_high,
    output logic monitor_p,
    output logic monitor_n,
    output logic data_out
);

    localparam real RAMP_NS = TX_EDGE_NS / 0.8;
    localparam int  LAST_LEVEL = 10;

    // -------------------------------------------------------------------------
    // Transmit path
    // -------------------------------------------------------------------------
    // Each top plate ramps linearly from rail to rail, the ramp centred on the
    // transmit delay. Every stage delays its edges as transport delays, so a
    // refresh flip and its abort both reach the plate, but an edge never
    // overtakes the one before it: with unequal rise and fall delays a
    // glitch shorter than their difference would otherwise be reordered and
    // leave the stage at the glitch's level.

    function automatic realtime in_order(realtime due, realtime previous);
        return due > previous ? due : previous;
    endfunction

    logic    driven_p = 1'b0;
    logic    driven_n = 1'b0;
    realtime due_p = 0.0;
    realtime due_n = 0.0;

    always @(line_p) begin
        due_p = in_order($realtime + (line_p ? TX_DELAY_RISE_NS : TX_DELAY_FALL_NS) - RAMP_NS / 2, due_p);
        driven_p <= #(due_p - $realtime) line_p;
    end

    always @(line_n) begin
        due_n = in_order($realtime + (line_n ? TX_DELAY_RISE_NS : TX_DELAY_FALL_NS) - RAMP_NS / 2, due_n);
        driven_n <= #(due_n - $realtime) line_n;
    end

    function automatic real ramp_toward(real plate, real target, real slew);
        if (target > plate + slew) return plate + slew;
        if (target < plate - slew) return plate - slew;
        return target;
    endfunction

    // -------------------------------------------------------------------------
    // Comparator input range
    // -------------------------------------------------------------------------
    // The common mode is the replica's level above the tap's rest. Outside
    // COMPARE_FLOOR_V to COMPARE_CEILING_V a comparator does not decide.

    function automatic real extra_at(input int index);
        case (index)
            0:       return COMPARE_EXTRA_0_NS;
            1:       return COMPARE_EXTRA_1_NS;
            2:       return COMPARE_EXTRA_2_NS;
            3:       return COMPARE_EXTRA_3_NS;
            4:       return COMPARE_EXTRA_4_NS;
            5:       return COMPARE_EXTRA_5_NS;
            6:       return COMPARE_EXTRA_6_NS;
            7:       return COMPARE_EXTRA_7_NS;
            8:       return COMPARE_EXTRA_8_NS;
            9:       return COMPARE_EXTRA_9_NS;
            default: return COMPARE_EXTRA_10_NS;
        endcase
    endfunction

    function automatic real extra_delay(input real common_mode);
        real position;
        int  below;
        position = (common_mode - COMPARE_LOW_V) / COMPARE_PITCH_V;
        if (position <= 0.0) return extra_at(0);
        if (position >= LAST_LEVEL) return extra_at(LAST_LEVEL);
        below = $floor(position);
        return extra_at(below) + (position - below) * (extra_at(below + 1) - extra_at(below));
    endfunction

    function automatic logic decides(input real common_mode);
        return common_mode >= COMPARE_FLOOR_V && common_mode <= COMPARE_CEILING_V;
    endfunction

    // -------------------------------------------------------------------------
    // Barrier, nodes, replicas and comparators
    // -------------------------------------------------------------------------
    // Every node and replica, against vss_rx, is charged through its barrier
    // divider and returns to the tap through its resistor:
    //     dv/dt = -(v - tap) / TAU + DIVIDER * d(plate)/dt + GROUND_DIVIDER * d(ground_shift)/dt
    // where a replica has no plate of its own. DIVIDER is fitted to the node
    // pulse and GROUND_DIVIDER to the steady shift under a ground ramp: a
    // slew S holds every node and replica GROUND_DIVIDER * TAU * S, which is
    // R * C_s * S, from the tap, and sends C_s * S through each resistor. Each comparator's output rises
    // once its node passes TRIP_RISE above its replica and falls once it
    // passes TRIP_FALL below, and holds between them, unpowered or outside
    // its input range. Integration and decisions share one loop, so a
    // decision always reads the nodes of its own step.

    real plate_p = 0.0;    // against vss_tx
    real plate_n = 0.0;
    real node_p = 0.0;     // against vss_rx
    real node_n = 0.0;
    real replica_p = 0.0;
    real replica_n = 0.0;
    real ground_before = 0.0;

    logic receive_on;
    logic trip_p = 1'bx;
    logic trip_n = 1'bx;
    logic compare_p = 1'bx;
    logic compare_n = 1'bx;
    realtime due_compare_p = 0.0;
    realtime due_compare_n = 0.0;

    assign receive_on = vdd_rx >= VDD_RX_MIN;

    real decay;
    initial decay = $exp(-STEP_NS / TAU_NS);

    initial tap_current = 0.0;

    always #(STEP_NS) begin : lane_step
        real slew, step_p, step_n, step_ground, tap, rest;
        real common_p, common_n, delay;
        logic next_p, next_n;

        // plates and ground
        slew = vdd_tx * STEP_NS / RAMP_NS;
        step_p = ramp_toward(plate_p, driven_p ? vdd_tx : 0.0, slew) - plate_p;
        step_n = ramp_toward(plate_n, driven_n ? vdd_tx : 0.0, slew) - plate_n;
        step_ground = ground_shift - ground_before;
        plate_p = plate_p + step_p;
        plate_n = plate_n + step_n;
        ground_before = ground_shift;

        // nodes and replicas
        tap = tap_voltage;
        node_p    = tap + (node_p - tap) * decay    + DIVIDER * step_p + GROUND_DIVIDER * step_ground;
        node_n    = tap + (node_n - tap) * decay    + DIVIDER * step_n + GROUND_DIVIDER * step_ground;
        replica_p = tap + (replica_p - tap) * decay + GROUND_DIVIDER * step_ground;
        replica_n = tap + (replica_n - tap) * decay + GROUND_DIVIDER * step_ground;
        tap_current = (node_p + node_n + replica_p + replica_n - 4.0 * tap) / (LINE_R_KOHM * 1e3);

        // comparators
        next_p = trip_p;
        next_n = trip_n;
        rest = TAP_SHARE * vdd_rx;
        common_p = replica_p - rest;
        common_n = replica_n - rest;
        if (!receive_on) begin
            next_p = 1'bx;
            next_n = 1'bx;
        end else begin
            if (decides(common_p)) begin
                if (node_p - replica_p > TRIP_RISE_MV * 1e-3)  next_p = 1'b1;
                if (node_p - replica_p < -TRIP_FALL_MV * 1e-3) next_p = 1'b0;
            end
            if (decides(common_n)) begin
                if (node_n - replica_n > TRIP_RISE_MV * 1e-3)  next_n = 1'b1;
                if (node_n - replica_n < -TRIP_FALL_MV * 1e-3) next_n = 1'b0;
            end
        end

        if (next_p !== trip_p) begin
            trip_p = next_p;
            delay = (trip_p === 1'b1 ? COMPARE_RISE_NS : COMPARE_FALL_NS) + (receive_on ? extra_delay(common_p) : 0.0);
            due_compare_p = in_order($realtime + delay, due_compare_p);
            compare_p <= #(due_compare_p - $realtime) trip_p;
        end
        if (next_n !== trip_n) begin
            trip_n = next_n;
            delay = (trip_n === 1'b1 ? COMPARE_RISE_NS : COMPARE_FALL_NS) + (receive_on ? extra_delay(common_n) : 0.0);
            due_compare_n = in_order($realtime + delay, due_compare_n);
            compare_n <= #(due_compare_n - $realtime) trip_n;
        end
    end

    // the monitors invert comparator n, so that the watchdog catches a rising node on either line
    assign monitor_p = compare_p;
    assign monitor_n = ~compare_n;

    // -------------------------------------------------------------------------
    // C-element with set, and its buffer
    // -------------------------------------------------------------------------
    // The output follows the two comparators where they agree and holds where
    // they disagree; force_high sets it.

    logic set = 1'b0;
    logic held = 1'bx;

    always @(force_high) set <= #(SET_DELAY_NS) force_high;

    always @* begin
        if (!receive_on)                          held = 1'bx;
        else if (set === 1'b1)                    held = 1'b1;
        else if (compare_p === 1'b1 && compare_n === 1'b0) held = 1'b1;
        else if (compare_p === 1'b0 && compare_n === 1'b1) held = 1'b0;
    end

    realtime due_out = 0.0;

    always @(held) begin
        due_out = in_order($realtime + (held === 1'b1 ? CELEMENT_RISE_NS : CELEMENT_FALL_NS), due_out);
        data_out <= #(due_out - $realtime) held;
    end

endmodule
