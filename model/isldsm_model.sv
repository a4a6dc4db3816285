`default_nettype none

// x1[n+1] = x1[n] + 0.4 (u[n] - v[n]); x2[n+1] = x2[n] + 0.8 x1[n] - 0.64 v[n]; v[n] = sign(x2[n]),
// in full scale (0.5 V peak differential), one clock a step. Every term below is off unless the
// parameter file (+params=FILE) gives it; with none the model is that loop.
module isldsm_model (
    input  wire logic       clk,
    input  wire logic       rst,
    input  wire logic [4:0] code,
    input  var  real        u,
    output logic            bit_out
);

    localparam real FS_V = 0.5;
    localparam real A1 = 0.4;
    localparam real B2 = 0.8;
    localparam real C2 = 0.64;

    // white noise per sample for an in-band rms: sqrt(fs / (2 (10 kHz - 20 Hz)))
    localparam real NOISE_SPREAD = $sqrt(2.56e6 / (2.0 * (10.0e3 - 20.0)));
    localparam logic [63:0] NOISE_SEED = 64'd1729;

    localparam int ROWS = 256;
    localparam int GRID_HALF = 200;
    localparam real GRID_STEP = 0.01;
    localparam real NO_LIMIT = 1.0e9;
    localparam logic AMP1 = 1'b0, AMP2 = 1'b1;

    localparam int GAIN1 = 0, GAIN2 = 1, GAINTABLE1 = 2, GAINTABLE2 = 3, MEMORY1 = 4, SWING1 = 5,
                   SWING2 = 6, SETTLE1 = 7, NOISE_KTC = 8, NOISE_REFRESH = 9, NOISE_AMP = 10,
                   OFFSET = 11, HYSTERESIS = 12, TERMS = 13;

    // terms in full scale, zero or unlimited while off
    real inv_gain [2];
    real excess [2][2 * GRID_HALF + 1];
    real memory_pole, memory_weight;
    real swing_lo [2], swing_hi [2];
    real sigma_ktc, sigma_refresh, sigma_amp;
    real offset, hysteresis;

    // gain tables as read: output (volts) and incremental gain (dB)
    int  gain_rows [2];
    real gain_x [2][ROWS], gain_db [2][ROWS];

    // settling residue in percent on a grid of start (axis 0) and step (axis 1), volts
    localparam logic START = 1'b0, STEP = 1'b1;
    int  settle_count [2];
    real settle_axis [2][ROWS];
    real settle_residue [ROWS][ROWS];

    int table_code;

    real x1, x2, e1, e2, m1, v_last;
    logic [63:0] rng;

    function automatic real clip(input real x, input real lo, input real hi);
        return x < lo ? lo : (x > hi ? hi : x);
    endfunction

    // xorshift64*, then box-muller
    function automatic real uniform();
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * 3.14159265358979323846 * uniform());
    endfunction

    // an amplifier's summing-node error against its output
    function automatic real amp_error(input logic amp, input real x);
        real position, fraction, error;
        int index;
        position = clip(x / GRID_STEP + GRID_HALF, 0.0, 2.0 * GRID_HALF - 1.0e-9);
        index = int'($floor(position));
        fraction = position - index;
        error = -x * inv_gain[amp];                 // gain at CM [amp bench: amp1_gain_db, amp2_gain_db]
        error += (1.0 - fraction) * excess[amp][index] + fraction * excess[amp][index + 1];   // gain against output [amp bench: staircase]
        return error;
    endfunction

    function automatic int grid_index(input logic axis, input real value);
        int i;
        i = 0;
        while (i < settle_count[axis] - 2 && value > settle_axis[axis][i + 1]) i++;
        return i;
    endfunction

    function automatic real grid_fraction(input logic axis, input int i, input real value);
        if (settle_count[axis] < 2) return 0.0;
        return clip((value - settle_axis[axis][i]) / (settle_axis[axis][i + 1] - settle_axis[axis][i]), 0.0, 1.0);
    endfunction

    // residue of int1 in percent, bilinear in start and step, held beyond the table
    function automatic real residue1(input real start_v, input real step_v);
        int i, j;
        real s, t;
        if (settle_count[START] == 0) return 0.0;
        i = grid_index(START, start_v);
        j = grid_index(STEP, step_v);
        s = grid_fraction(START, i, start_v);
        t = grid_fraction(STEP, j, step_v);
        return (1.0 - s) * (1.0 - t) * settle_residue[i][j]
            + (s > 0.0 ? s * (1.0 - t) * settle_residue[i + 1][j] : 0.0)
            + (t > 0.0 ? (1.0 - s) * t * settle_residue[i][j + 1] : 0.0)
            + (s > 0.0 && t > 0.0 ? s * t * settle_residue[i + 1][j + 1] : 0.0);
    endfunction

    always @(posedge clk) begin : step
        real threshold, v, noise, dx1, x1_next, m1_next, e1_next, dx2, x2_next, e2_next;
        if (rst) begin
            x1 <= 0.0;
            x2 <= 0.0;
            e1 <= 0.0;
            e2 <= 0.0;
            m1 <= 0.0;
            v_last <= 1.0;
            bit_out <= 1'b0;
        end else begin
            if (table_code >= 0 && int'(code) != table_code)
                $fatal(1, "isldsm_model: code %0d, but the parameter file's tables are for code %0d", code, table_code);

            // comparator
            threshold = offset;                             // offset [comparator bench]
            threshold -= 0.5 * hysteresis * v_last;         // hysteresis [comparator bench]
            v = (x2 >= threshold) ? 1.0 : -1.0;

            // input-referred noise, drawn whether a term is on or off
            noise = sigma_ktc * normal();                   // kT/C of int1 [noise bench: kTC_int1_uv]
            noise += sigma_refresh * normal();              // level-shift refresh [noise bench: refresh_uv]
            noise += sigma_amp * normal();                  // amplifiers, int2, comparator [noise bench]

            // int1, short by its settling residue [amp bench: int1 steps, R1, E2]
            dx1 = A1 * (u + noise - v);
            dx1 = dx1 * (1.0 - 0.01 * residue1(x1 * FS_V, dx1 * FS_V));

            // amp1's error e1 at both ends of the step; it is implicit in x1[n+1], and each pass
            // comes 1/A closer
            x1_next = x1 + dx1;
            m1_next = m1;
            e1_next = e1;
            for (int pass = 0; pass < 3; pass++) begin
                m1_next = memory_pole * m1 - memory_weight * (x1_next - x1);   // level-shift memory [amp bench, E3]
                e1_next = amp_error(AMP1, x1_next) + m1_next;
                x1_next = x1 + dx1 + (1.0 + A1) * e1_next - e1;
            end
            x1_next = clip(x1_next, swing_lo[0], swing_hi[0]);     // swing [amp bench: swing_lo_v, swing_hi_v]

            // int2 with amp2's error
            dx2 = B2 * x1 - C2 * v;
            x2_next = x2 + dx2;
            e2_next = e2;
            for (int pass = 0; pass < 3; pass++) begin
                e2_next = amp_error(AMP2, x2_next);
                x2_next = x2 + dx2 + (1.0 + B2 + C2) * e2_next - e2;
            end
            x2_next = clip(x2_next, swing_lo[1], swing_hi[1]);     // swing [amp bench: swing2_lo_v, swing2_hi_v]

            x1 <= x1_next;
            x2 <= x2_next;
            e1 <= amp_error(AMP1, x1_next) + m1_next;
            e2 <= amp_error(AMP2, x2_next);
            m1 <= m1_next;
            v_last <= v;
            bit_out <= v > 0.0;
        end
    end

    // parameter file: "name value ..." lines, '#' comments, volts differential, dB, uV, mV, percent
    function automatic real number(input string path, input int line, input string word);
        real value;
        string rest;
        int count;
        rest = "";
        count = $sscanf(word, "%f%s", value, rest);
        if (word.len() == 0 || count != 1 || rest.len() != 0)
            $fatal(1, "isldsm_model: %s line %0d: '%s' is not a number", path, line, word);
        return value;
    endfunction

    function automatic string term_name(input int t);
        case (t)
            GAIN1: return "gain1";
            GAIN2: return "gain2";
            GAINTABLE1: return "gaintable1";
            GAINTABLE2: return "gaintable2";
            MEMORY1: return "memory1";
            SWING1: return "swing1";
            SWING2: return "swing2";
            SETTLE1: return "settle1";
            NOISE_KTC: return "noise_ktc";
            NOISE_REFRESH: return "noise_refresh";
            NOISE_AMP: return "noise_amp";
            OFFSET: return "offset";
            HYSTERESIS: return "hysteresis";
            default: return "";
        endcase
    endfunction

    function automatic int term(input string path, input int line, input string name);
        for (int t = 0; t < TERMS; t++) if (term_name(t) == name) return t;
        $fatal(1, "isldsm_model: %s line %0d: no term '%s'", path, line, name);
        return -1;
    endfunction

    // excess of the summing-node error over -x/A(0), from incremental gain in dB against x in volts
    task automatic load_gain_table(input logic amp);
        real x, inv_zero, inv_here, inv_last;
        int k, rows;
        rows = gain_rows[amp];
        inv_zero = 0.0;
        for (int side = -1; side <= 1; side += 2) begin
            excess[amp][GRID_HALF] = 0.0;
            inv_last = 0.0;
            for (int i = 0; i <= GRID_HALF; i++) begin
                x = side * i * GRID_STEP * FS_V;
                k = 0;
                while (k < rows - 2 && x > gain_x[amp][k + 1]) k++;
                x = clip(x, gain_x[amp][0], gain_x[amp][rows - 1]);
                inv_here = 1.0 / $pow(10.0, (gain_db[amp][k] + (gain_db[amp][k + 1] - gain_db[amp][k])
                    * (x - gain_x[amp][k]) / (gain_x[amp][k + 1] - gain_x[amp][k])) / 20.0);
                if (i == 0) inv_zero = inv_here;
                if (i > 0)
                    excess[amp][GRID_HALF + side * i] = excess[amp][GRID_HALF + side * (i - 1)]
                        - side * GRID_STEP * 0.5 * (inv_here + inv_last - 2.0 * inv_zero);
                inv_last = inv_here;
            end
        end
    endtask

    task automatic load(input string path);
        int fd, line, count, settle_rows;
        string text, name, word0, word1, word2, word3, state;
        real value [3];
        real settle_raw [ROWS][3];
        bit given [TERMS], off [TERMS];
        bit seen [ROWS][ROWS];
        int t, amp, i, j;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "isldsm_model: no parameter file %s", path);
        line = 0;
        settle_rows = 0;
        while ($fgets(text, fd) != 0) begin
            line++;
            count = $sscanf(text, "%s %s %s %s %s", name, word0, word1, word2, word3);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count == 5) $fatal(1, "isldsm_model: %s line %0d: '%s' is a fourth value, more than any term takes", path, line, word3);
            if (name == "off") begin
                if (count != 2) $fatal(1, "isldsm_model: %s line %0d: off takes one term", path, line);
                off[term(path, line, word0)] = 1'b1;
                continue;
            end
            if (name == "code") begin
                if (count != 2) $fatal(1, "isldsm_model: %s line %0d: code takes one value", path, line);
                table_code = int'(number(path, line, word0));
                if (table_code < 0 || table_code > 31) $fatal(1, "isldsm_model: %s line %0d: code %0d", path, line, table_code);
                continue;
            end
            t = term(path, line, name);
            case (t)
                GAINTABLE1, GAINTABLE2, MEMORY1, SWING1, SWING2: if (count != 3)
                    $fatal(1, "isldsm_model: %s line %0d: %s takes two values", path, line, name);
                SETTLE1: if (count != 4)
                    $fatal(1, "isldsm_model: %s line %0d: %s takes three values", path, line, name);
                default: if (count != 2)
                    $fatal(1, "isldsm_model: %s line %0d: %s takes one value", path, line, name);
            endcase
            value[0] = number(path, line, word0);
            if (count > 2) value[1] = number(path, line, word1);
            if (count > 3) value[2] = number(path, line, word2);
            if (given[t] && t != GAINTABLE1 && t != GAINTABLE2 && t != SETTLE1)
                $fatal(1, "isldsm_model: %s line %0d: %s given twice", path, line, name);
            given[t] = 1'b1;
            case (t)
                GAIN1, GAIN2: begin
                    if (value[0] <= 0.0) $fatal(1, "isldsm_model: %s line %0d: gain %f dB", path, line, value[0]);
                    inv_gain[t - GAIN1] = 1.0 / $pow(10.0, value[0] / 20.0);
                end
                GAINTABLE1, GAINTABLE2: begin
                    amp = t - GAINTABLE1;
                    if (gain_rows[amp] == ROWS) $fatal(1, "isldsm_model: %s line %0d: more than %0d rows", path, line, ROWS);
                    if (gain_rows[amp] > 0 && value[0] <= gain_x[amp][gain_rows[amp] - 1])
                        $fatal(1, "isldsm_model: %s line %0d: %s output not rising", path, line, name);
                    if (value[1] <= 0.0) $fatal(1, "isldsm_model: %s line %0d: gain %f dB", path, line, value[1]);
                    gain_x[amp][gain_rows[amp]] = value[0];
                    gain_db[amp][gain_rows[amp]] = value[1];
                    gain_rows[amp]++;
                end
                MEMORY1: begin
                    if (value[0] < 0.0 || value[0] >= 1.0) $fatal(1, "isldsm_model: %s line %0d: pole %f", path, line, value[0]);
                    memory_pole = value[0];
                    memory_weight = 1.0e-3 * value[1];
                end
                SWING1, SWING2: begin
                    if (value[0] >= 0.0 || value[1] <= 0.0) $fatal(1, "isldsm_model: %s line %0d: swing %f %f V", path, line, value[0], value[1]);
                    swing_lo[t - SWING1] = value[0] / FS_V;
                    swing_hi[t - SWING1] = value[1] / FS_V;
                end
                SETTLE1: begin
                    if (settle_rows == ROWS) $fatal(1, "isldsm_model: %s line %0d: more than %0d rows", path, line, ROWS);
                    if (value[2] < 0.0 || value[2] >= 100.0) $fatal(1, "isldsm_model: %s line %0d: residue %f %%", path, line, value[2]);
                    for (int k = 0; k < 3; k++) settle_raw[settle_rows][k] = value[k];
                    settle_rows++;
                end
                NOISE_KTC, NOISE_REFRESH, NOISE_AMP, OFFSET, HYSTERESIS:
                    if (value[0] < 0.0 && t != OFFSET) $fatal(1, "isldsm_model: %s line %0d: %s %f", path, line, name, value[0]);
                default: ;
            endcase
            case (t)
                NOISE_KTC: sigma_ktc = 1.0e-6 * value[0] / FS_V * NOISE_SPREAD;
                NOISE_REFRESH: sigma_refresh = 1.0e-6 * value[0] / FS_V * NOISE_SPREAD;
                NOISE_AMP: sigma_amp = 1.0e-6 * value[0] / FS_V * NOISE_SPREAD;
                OFFSET: offset = 1.0e-3 * value[0] / FS_V;
                HYSTERESIS: hysteresis = 1.0e-3 * value[0] / FS_V;
                default: ;
            endcase
        end
        $fclose(fd);

        for (amp = 0; amp < 2; amp++)
            if (given[GAINTABLE1 + amp] && gain_rows[amp] < 2)
                $fatal(1, "isldsm_model: %s: %s needs two rows or more", path, term_name(GAINTABLE1 + amp));
        if (given[GAINTABLE1]) load_gain_table(AMP1);
        if (given[GAINTABLE2]) load_gain_table(AMP2);

        // settle1 rows must fill a grid of starts by steps, each cell once
        for (int r = 0; r < settle_rows; r++) begin
            for (int axis = 0; axis < 2; axis++) begin
                i = 0;
                while (i < settle_count[axis] && settle_axis[axis][i] != settle_raw[r][axis]) i++;
                if (i == settle_count[axis]) begin
                    while (i > 0 && settle_axis[axis][i - 1] > settle_raw[r][axis]) begin
                        settle_axis[axis][i] = settle_axis[axis][i - 1];
                        i--;
                    end
                    settle_axis[axis][i] = settle_raw[r][axis];
                    settle_count[axis]++;
                end
            end
        end
        if (settle_rows != settle_count[START] * settle_count[STEP])
            $fatal(1, "isldsm_model: %s: settle1 holds %0d rows, not a grid of %0d starts by %0d steps",
                path, settle_rows, settle_count[START], settle_count[STEP]);
        for (int r = 0; r < settle_rows; r++) begin
            i = 0;
            while (settle_axis[START][i] != settle_raw[r][0]) i++;
            j = 0;
            while (settle_axis[STEP][j] != settle_raw[r][1]) j++;
            if (seen[i][j]) $fatal(1, "isldsm_model: %s: settle1 gives start %f, step %f twice", path, settle_raw[r][0], settle_raw[r][1]);
            seen[i][j] = 1'b1;
            settle_residue[i][j] = settle_raw[r][2];
        end

        // terms switched off keep their lines but act as absent
        for (t = 0; t < TERMS; t++) begin
            if (off[t] && !given[t]) $fatal(1, "isldsm_model: %s: off %s, a term it does not give", path, term_name(t));
            if (!off[t]) continue;
            case (t)
                GAIN1, GAIN2: inv_gain[t - GAIN1] = 0.0;
                GAINTABLE1, GAINTABLE2: for (i = 0; i <= 2 * GRID_HALF; i++) excess[t - GAINTABLE1][i] = 0.0;
                MEMORY1: begin memory_pole = 0.0; memory_weight = 0.0; end
                SWING1, SWING2: begin swing_lo[t - SWING1] = -NO_LIMIT; swing_hi[t - SWING1] = NO_LIMIT; end
                SETTLE1: settle_count = '{0, 0};
                NOISE_KTC: sigma_ktc = 0.0;
                NOISE_REFRESH: sigma_refresh = 0.0;
                NOISE_AMP: sigma_amp = 0.0;
                OFFSET: offset = 0.0;
                HYSTERESIS: hysteresis = 0.0;
                default: ;
            endcase
        end
        for (t = 0; t < TERMS; t++) begin
            state = "off";
            if (given[t]) state = off[t] ? "switched off" : "on";
            $display("isldsm_model: %s %s", term_name(t), state);
        end
    endtask

    initial begin : parameters
        string path;
        inv_gain = '{0.0, 0.0};
        for (int amp = 0; amp < 2; amp++) for (int i = 0; i <= 2 * GRID_HALF; i++) excess[amp][i] = 0.0;
        memory_pole = 0.0;
        memory_weight = 0.0;
        swing_lo = '{-NO_LIMIT, -NO_LIMIT};
        swing_hi = '{NO_LIMIT, NO_LIMIT};
        sigma_ktc = 0.0;
        sigma_refresh = 0.0;
        sigma_amp = 0.0;
        offset = 0.0;
        hysteresis = 0.0;
        settle_count = '{0, 0};
        gain_rows = '{0, 0};
        table_code = -1;
        rng = NOISE_SEED;
        if ($value$plusargs("params=%s", path)) load(path);
        else $display("isldsm_model: no +params file, every term off");
    end

endmodule

`default_nettype wire
