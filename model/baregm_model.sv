`timescale 1ns / 1ps

// half-circuit state-space model of the ladder: each node voltage is half its
// differential voltage and each current half the differential current, so a
// cell of transconductance gm pushes gm v into the node that it drives. the
// rail's ripple r and each node's common mode c are states too: the blocks'
// even-order currents drive them, and they scale each cell's gm by
// 1 + a_r r + a_i c_in
module baregm_model (
    input  real  vsig,      // mixer's differential source voltage
    input  real  vcm_step,  // mixer's common mode against vcm
    input  logic range_lo,
    input  logic range_vlo, // 1 MHz range, whatever range_lo is
    output real  vout       // outp - outn
);
    localparam int IN = 0, V1 = 1, X2 = 2, V3 = 3, X4 = 4, V5 = 5;
    // the rail, then the common mode of v1 to v5
    localparam int R = 6, CV1 = 7, N = 12;
    localparam int COUNT = 138;
    // ranges: 4 MHz, 2 MHz (bank a and the cancel cells), 1 MHz (banks a and
    // b, the cancel cells, and the gyrator cells' input lag)
    localparam int HI = 0, LO = 1, VLO = 2;

    // source and input node
    real rs, c_in, g_in, cm_div;
    // OTA1 (gmin): gm, cubic and quintic terms, gm against input common mode,
    // forward and reverse transcapacitance
    real gm1, g3_1, g5_1, cm_a1, cm_a2, cf_1, cr_1;
    // every other cell (gmcell)
    real gm, g3, g5, cf, cr;
    // each node's capacitance and net conductance in the 4 MHz range, what the
    // 2 MHz range adds (bank a, the cancel cells at x2, v3 and x4) and what the
    // 1 MHz range adds (banks a and b, the cancel cells, the gyrator cells'
    // input networks)
    real c_node [0:N-1];
    real g_node [0:N-1];
    real c_bank [0:N-1];
    real g_bank [0:N-1];
    real c_vlo [0:N-1];
    real g_vlo [0:N-1];
    // c2 and c4 float between v1, v3 and v5
    real c_2, c_4, cb_2, cb_4, cv_2, cv_4;
    // transcapacitances of the gyrator cells (ota3a to ota6b) in the 1 MHz
    // range, with the lag at their inputs
    real cf_v, cr_v;
    // gm against the rail (gmcell, gmin) and the input common mode (gmcell)
    real a_r, a_i, a_r1;
    // even-order currents a volt squared of the sensed node: into a side of the
    // driven node's common mode (e) and from the rail (d); gmcell, gmin, cmquad
    // (v1, v5), cmquadx with the cancel cell (x2, v3, x4); cmterm's from the rail
    real e, d, e_1, d_1, e_q, d_q, e_x, d_x, d_t;
    // the whole filter's admittance at twice the tone between its ports, the
    // rail (0) and the common mode of v1 to v5 (1 to 5), as conductance and
    // capacitance: the current into port k is sum of gy[k][j] z_j + cy[k][j] dz_j/dt
    real gy [0:5][0:5];
    real cy [0:5][0:5];

    real x [0:N-1];          // node voltages, rail, common modes
    real s [0:N-1];          // state at which the node equations are taken
    real sq [0:V5];          // squares of the ladder's states there
    real i [0:N-1];          // node currents there
    real m [0:N-1][0:N-1];   // capacitance matrix
    real jac [0:N-1][0:N-1];
    real q [0:N-1][0:N-1];
    real vic, h, step_ns;
    int range_now, built_range;

    // parameters: one "name value" pair a line, from the file named by +model_params
    function automatic int slot(input logic [8*16-1:0] name);
        case (name)
            "rs": slot = 0;      "c_in": slot = 1;    "g_in": slot = 2;    "cm_div": slot = 3;
            "gm1": slot = 4;     "g3_1": slot = 5;    "g5_1": slot = 6;    "cm_a1": slot = 7;
            "cm_a2": slot = 8;   "cf_1": slot = 9;    "cr_1": slot = 10;   "gm": slot = 11;
            "g3": slot = 12;     "g5": slot = 13;     "cf": slot = 14;     "cr": slot = 15;
            "c_v1": slot = 16;   "c_x2": slot = 17;   "c_v3": slot = 18;   "c_x4": slot = 19;
            "c_v5": slot = 20;   "g_v1": slot = 21;   "g_x2": slot = 22;   "g_v3": slot = 23;
            "g_x4": slot = 24;   "g_v5": slot = 25;   "cb_v1": slot = 26;  "cb_x2": slot = 27;
            "cb_v3": slot = 28;  "cb_x4": slot = 29;  "cb_v5": slot = 30;  "gb_v1": slot = 31;
            "gb_x2": slot = 32;  "gb_v3": slot = 33;  "gb_x4": slot = 34;  "gb_v5": slot = 35;
            "c_2": slot = 36;    "c_4": slot = 37;    "cb_2": slot = 38;   "cb_4": slot = 39;
            "a_r": slot = 40;    "a_i": slot = 41;    "a_r1": slot = 42;   "e": slot = 43;
            "d": slot = 44;      "e_1": slot = 45;    "d_1": slot = 46;    "e_q": slot = 47;
            "d_q": slot = 48;    "e_x": slot = 49;    "d_x": slot = 50;
            "d_t": slot = 51;    "cv_v1": slot = 52;  "cv_x2": slot = 53;  "cv_v3": slot = 54;
            "cv_x4": slot = 55;  "cv_v5": slot = 56;  "gv_v1": slot = 57;  "gv_x2": slot = 58;
            "gv_v3": slot = 59;  "gv_x4": slot = 60;  "gv_v5": slot = 61;  "cv_2": slot = 62;
            "cv_4": slot = 63;   "cf_v": slot = 64;   "cr_v": slot = 65;
            // gy_kj and cy_kj, k and j from 0 to 5
            default: begin
                slot = -1;
                if (name[8*16-1:40] == 0 && (name[39:24] == "gy" || name[39:24] == "cy")
                        && name[23:16] == "_" && name[15:8] >= "0" && name[15:8] <= "5"
                        && name[7:0] >= "0" && name[7:0] <= "5")
                    slot = (name[39:24] == "gy" ? 66 : 102) + 6*(name[15:8] - "0") + name[7:0] - "0";
            end
        endcase
    endfunction

    task automatic load;
        string path;
        logic [8*16-1:0] name;
        real value;
        real p [0:COUNT-1];
        bit got [0:COUNT-1];
        int fd, code, n;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "baregm_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "baregm_model: cannot open %s", path);
        for (n = 0; n < COUNT; n++)
            got[n] = 0;
        while (!$feof(fd)) begin
            code = $fscanf(fd, "%s %f\n", name, value);
            if (code == 2) begin
                n = slot(name);
                if (n < 0)
                    $fatal(1, "baregm_model: %s: unknown parameter %s", path, name);
                if (got[n])
                    $fatal(1, "baregm_model: %s: %s given twice", path, name);
                p[n] = value;
                got[n] = 1;
            end else if (!$feof(fd)) begin
                $fatal(1, "baregm_model: %s: unreadable line", path);
            end
        end
        $fclose(fd);
        for (n = 0; n < COUNT; n++)
            if (!got[n])
                $fatal(1, "baregm_model: %s: parameter %0d of %0d missing", path, n, COUNT);

        rs = p[0];   c_in = p[1];   g_in = p[2];   cm_div = p[3];
        gm1 = p[4];  g3_1 = p[5];   g5_1 = p[6];   cm_a1 = p[7];  cm_a2 = p[8];
        cf_1 = p[9]; cr_1 = p[10];
        gm = p[11];  g3 = p[12];    g5 = p[13];    cf = p[14];    cr = p[15];
        c_node[IN] = c_in;
        g_node[IN] = g_in;
        c_bank[IN] = 0.0;
        g_bank[IN] = 0.0;
        c_vlo[IN] = 0.0;
        g_vlo[IN] = 0.0;
        for (n = V1; n <= V5; n++) begin
            c_node[n] = p[16 + n - V1];
            g_node[n] = p[21 + n - V1];
            c_bank[n] = p[26 + n - V1];
            g_bank[n] = p[31 + n - V1];
            c_vlo[n] = p[52 + n - V1];
            g_vlo[n] = p[57 + n - V1];
        end
        c_2 = p[36];  c_4 = p[37];  cb_2 = p[38];  cb_4 = p[39];
        a_r = p[40];  a_i = p[41];  a_r1 = p[42];
        e = p[43];    d = p[44];    e_1 = p[45];   d_1 = p[46];
        e_q = p[47];  d_q = p[48];  e_x = p[49];   d_x = p[50];
        d_t = p[51];
        cv_2 = p[62]; cv_4 = p[63]; cf_v = p[64];  cr_v = p[65];
        for (int k = 0; k < 6; k++)
            for (int j = 0; j < 6; j++) begin
                gy[k][j] = p[66 + 6*k + j];
                cy[k][j] = p[102 + 6*k + j];
            end
    endtask

    function real icell(input real g1, input real g3v, input real g5v, input real v);
        icell = v*(g1 + v*v*(g3v + v*v*g5v));
    endfunction

    // transcapacitance of a cell sensing node a and driving node b with the given sign
    task couple(input int a, input int b, input real sign, input real forward, input real reverse);
        m[b][a] += sign*forward;
        m[a][b] += sign*reverse;
    endtask

    // node equations: the current that the cells, the source and each node's
    // own conductance push into the nodes at state s; the capacitors are in m.
    // a gmcell sensing node a pushes ig[a] = (1 + a_r r + a_i c_a) icell(s[a])
    // into its output, e s[a]^2 into a side of that output's common mode, and
    // draws d s[a]^2 from the rail
    task currents(input real u);
        real lo, vlo, gain1, ig [V1:V5];
        lo = range_now == LO ? 1.0 : 0.0;
        vlo = range_now == VLO ? 1.0 : 0.0;
        gain1 = 1.0 + a_r1*s[R] + vic*(cm_a1 + vic*cm_a2);
        for (int n = V1; n <= V5; n++)
            ig[n] = (1.0 + a_r*s[R] + a_i*s[CV1 + n - V1])*icell(gm, g3, g5, s[n]);
        i[IN] = (0.5*u - s[IN])/rs - g_in*s[IN];
        i[V1] = gain1*icell(gm1, g3_1, g5_1, s[IN])   // ota1
              - ig[V1]                                 // ota2, source termination
              - ig[X2];                                // ota4a
        i[X2] = ig[V1]                                 // ota3a
              - ig[V3];                                // ota3b
        i[V3] = ig[X2]                                 // ota4b
              - ig[X4];                                // ota6a
        i[X4] = ig[V3]                                 // ota5a
              - ig[V5];                                // ota5b
        i[V5] = ig[X4]                                 // ota6b
              - ig[V5];                                // ota7, load termination
        for (int n = V1; n <= V5; n++)
            i[n] -= (g_node[n] + lo*g_bank[n] + vlo*g_vlo[n])*s[n];

        // rail: ota1, cmterm, the ten gmcells (two on each node), the quads and cancel cells
        for (int n = IN; n <= V5; n++)
            sq[n] = s[n]*s[n];
        i[R] = -(d_1 + d_t)*sq[IN] - 2.0*d*(sq[V1] + sq[X2] + sq[V3] + sq[X4] + sq[V5])
             - d_q*(sq[V1] + sq[V5]) - d_x*(sq[X2] + sq[V3] + sq[X4]);
        // common mode of each node: the cells that drive it and its own quad
        i[CV1] = e_1*sq[IN] + e*(sq[V1] + sq[X2]) + e_q*sq[V1];   // ota1, ota2, ota4a
        i[CV1 + 1] = e*(sq[V1] + sq[V3]) + e_x*sq[X2];            // ota3a, ota3b
        i[CV1 + 2] = e*(sq[X2] + sq[X4]) + e_x*sq[V3];            // ota4b, ota6a
        i[CV1 + 3] = e*(sq[V3] + sq[V5]) + e_x*sq[X4];            // ota5a, ota5b
        i[CV1 + 4] = e*(sq[X4] + sq[V5]) + e_q*sq[V5];            // ota6b, ota7
        // and what the rail and the common modes draw through the admittance
        for (int k = 0; k < 6; k++)
            for (int j = 0; j < 6; j++)
                i[R + k] -= gy[k][j]*s[R + j];
    endtask

    // the range that the pins select: range_vlo wins
    function automatic int pin_range(input logic lo, input logic vlo);
        if (lo !== 1'b0 && lo !== 1'b1)
            $fatal(1, "baregm_model: range_lo is %b", lo);
        if (vlo !== 1'b0 && vlo !== 1'b1)
            $fatal(1, "baregm_model: range_vlo is %b", vlo);
        return vlo ? VLO : lo ? LO : HI;
    endfunction

    // capacitance matrix of the range, the node equations' jacobian at rest,
    // and the step matrix q = (m/h - jac/2)^-1
    task build;
        real lo, vlo, c2, c4, cfg, crg, pivot, factor, t, ip [0:N-1];
        real a [0:N-1][0:2*N-1];
        int best;
        built_range = range_now;
        lo = range_now == LO ? 1.0 : 0.0;
        vlo = range_now == VLO ? 1.0 : 0.0;
        for (int r = 0; r < N; r++)
            for (int c = 0; c < N; c++)
                m[r][c] = 0.0;
        for (int n = 0; n <= V5; n++)
            m[n][n] = c_node[n] + lo*c_bank[n] + vlo*c_vlo[n];
        c2 = c_2 + lo*cb_2 + vlo*cv_2;
        c4 = c_4 + lo*cb_4 + vlo*cv_4;
        m[V1][V1] += c2;
        m[V3][V3] += c2 + c4;
        m[V5][V5] += c4;
        m[V1][V3] -= c2;
        m[V3][V1] -= c2;
        m[V3][V5] -= c4;
        m[V5][V3] -= c4;
        cfg = range_now == VLO ? cf_v : cf;
        crg = range_now == VLO ? cr_v : cr;
        couple(IN, V1, +1.0, cf_1, cr_1);  // ota1
        couple(V1, X2, +1.0, cfg, crg);    // ota3a
        couple(V3, X2, -1.0, cfg, crg);    // ota3b
        couple(X2, V1, -1.0, cfg, crg);    // ota4a
        couple(X2, V3, +1.0, cfg, crg);    // ota4b
        couple(V3, X4, +1.0, cfg, crg);    // ota5a
        couple(V5, X4, -1.0, cfg, crg);    // ota5b
        couple(X4, V3, -1.0, cfg, crg);    // ota6a
        couple(X4, V5, +1.0, cfg, crg);    // ota6b
        for (int k = 0; k < 6; k++)
            for (int j = 0; j < 6; j++)
                m[R + k][R + j] = cy[k][j];

        // jacobian by central differences of 1 uV, where the cubic term is 1e-12 of gm
        for (int c = 0; c < N; c++) begin
            for (int n = 0; n < N; n++)
                s[n] = n == c ? 1e-6 : 0.0;
            currents(0.0);
            for (int r = 0; r < N; r++)
                ip[r] = i[r];
            s[c] = -1e-6;
            currents(0.0);
            for (int r = 0; r < N; r++)
                jac[r][c] = (ip[r] - i[r])/2e-6;
        end

        for (int r = 0; r < N; r++)
            for (int c = 0; c < 2*N; c++)
                a[r][c] = c < N ? m[r][c]/h - 0.5*jac[r][c] : (c - N == r ? 1.0 : 0.0);
        for (int p = 0; p < N; p++) begin
            best = p;
            for (int r = p + 1; r < N; r++)
                if ((a[r][p] < 0 ? -a[r][p] : a[r][p]) > (a[best][p] < 0 ? -a[best][p] : a[best][p]))
                    best = r;
            for (int c = 0; c < 2*N; c++) begin
                t = a[p][c];
                a[p][c] = a[best][c];
                a[best][c] = t;
            end
            pivot = a[p][p];
            if (pivot == 0.0)
                $fatal(1, "baregm_model: singular step matrix");
            for (int c = 0; c < 2*N; c++)
                a[p][c] /= pivot;
            for (int r = 0; r < N; r++)
                if (r != p) begin
                    factor = a[r][p];
                    for (int c = 0; c < 2*N; c++)
                        a[r][c] -= factor*a[p][c];
                end
        end
        for (int r = 0; r < N; r++)
            for (int c = 0; c < N; c++) begin
                q[r][c] = a[r][c + N];
                if ((r < R) != (c < R) && q[r][c] != 0.0)
                    $fatal(1, "baregm_model: the step couples the ladder with the rail at rest");
            end
    endtask

    // one step of the trapezoidal rule, linearised at rest: the linear part is
    // implicit and exact to second order, the cells' cubic and quintic terms,
    // the even-order currents and the gm's scaling are taken at the start of
    // the step. at rest nothing couples the ladder's states with the rail and
    // the common modes linearly, so q is two blocks, each taken alone
    task advance;
        vic = cm_div*vcm_step;
        range_now = pin_range(range_lo, range_vlo);
        if (range_now != built_range)
            build();
        for (int n = 0; n < N; n++)
            s[n] = x[n];
        currents(vsig);
        for (int r = 0; r < R; r++)
            for (int c = 0; c < R; c++)
                x[r] += q[r][c]*i[c];
        for (int r = R; r < N; r++)
            for (int c = R; c < N; c++)
                x[r] += q[r][c]*i[c];
        vout = 2.0*x[V5];
    endtask

    initial begin
        if (!$value$plusargs("model_step_ns=%f", step_ns))
            step_ns = 1.0;
        h = step_ns*1e-9;
        load();
        for (int n = 0; n < N; n++)
            x[n] = 0.0;
        vout = 0.0;
        vic = 0.0;
        built_range = -1;
        forever #(step_ns) advance();
    end
endmodule
