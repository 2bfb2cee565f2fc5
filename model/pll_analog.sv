// pll_analog: real-number model of everything analog in the PLL (event-driven; Icarus and Verilator).
//
// What it stands for, and the equation each part follows:
//
//   REF      rises at t_k = ref_t0 + k / f_ref + j_k,  j_k ~ N(0, ref_jit_ps)  (after ref_buf)
//   DCO      phase phi(t) in DCO cycles, integrated in closed form between changes:
//              phi(t) = phi_a + f (t - t_a);  at every change of coarse, fine, temp_c,
//              force_units (and once a REF cycle for the noise) the anchor (t_a, phi_a) moves to
//              now and f is evaluated again:
//              f = [ f32[c] + kf[c] S(n) + force_units kf[c] ] (1 + tc1 dT + tc2 dT^2) (1 + y)
//              S(n) = m + nl[c] m (m + 1) / 126,  m = n - 32        (the fine step rises
//              linearly across the codes by nl[c] of its mean from code 0 to 63; S(63) - S(0)
//              = 63 for any nl), dT = temp_c - t_nom_c, y the flicker-FM process.
//   noise    white FM, given as L(1 MHz) = dco_l1m_dbc (dBc/Hz): L(df) = f0^2 c / df^2, so the
//              DCO's timing error is a random walk with sigma^2(tau) = c tau; each REF cycle
//              adds dphi = f N(0, sqrt(c / f_ref)).  Flicker FM: a 1/f fractional-frequency
//              process y with S_y(df) = 2 c fc / df (fc = dco_fl_corner_hz, the 1/f^3 corner),
//              as a sum of first-order sections one a decade (poles 1 kHz .. 10 MHz), 0 = none.
//   divider  /div_ratio (32) of the DCO's phase: DIV rises at phi = phi_d + 32 j, the /4 tap
//              (cnt_clk) rises at phi = phi_d - tap4_lead_cycles + 4 i, 50 % duty both.
//              div_rst high holds both low; its release (seen div_rst_delay_ps after the
//              logic's REF fall) at phase phi_r is retimed to the DCO edge
//              k0 = ceil(phi_r + div_retime_cycles - 1/2) (mean wait div_retime_cycles), and the
//              first DIV edge comes at phi_d = k0 + D(n) (div_bench), n the landing index of
//              div_sel (index 3 = div_sel 000; n - 3 = -s0 - 2 s1 + 4 s2): D through (0, D0),
//              (3, div_restart_cycles), (7, D7), linear between; D0 and D7 absent: D3 + n - 3.
//              With div_rst low from the start the divider starts at div_start_ns, its next
//              DIV rise div_phase0 DCO cycles later (0: a DIV rise at div_start_ns).
//   detector at each REF rise, skew = DIV rise - REF rise of the DIV edge that sets the latch
//              (DIV high at REF rise: it rose skew < 0 before; low: its next rise comes skew > 0
//              after); early = (skew + N(0, pd_jit_ps) < pd_tie_ps), random (seeded) inside
//              |skew - tie| < pd_meta_ps / 2; `early` changes pd_delay_ps after REF rise and
//              holds to the next decision (the SR latch).
//
//   codes    checked at each REF rise (the logic's codes have been steady since REF fall): known,
//              a thermometer fine code of 0..63 lines, else code_errs counts it; a change of
//              code that is not valid keeps the last frequency.  The fine lines act
//              fine_delay_ps after the logic sets them (REF fall; DR-23: the lines' path through
//              the logic, a first estimate at the slow library until the flow measures it);
//              the coarse code passes the core's latch at REF rise, so the
//              DCO takes it coarse_delay_ps after the REF rise that follows its change (the
//              effective delay of a 63 to 64 switch through the latch and drivers, blocks part
//              band_switch): the band in effect, coarse_eff, follows coarse by half a REF
//              period plus coarse_delay_ps (a transport delay).
//
// Parameters: the file named by PARAMS or +params=FILE, lines "name value" ('#' comments),
// names as the variables below (band table as f32_K, kf_K and nl_K, K = 0..127, all required;
// an unknown name or a line that does not parse stops the run).  model/fit_params.py writes them
// from a blocks run.  Without a file the built-in values below are used: TYPICAL PLACEHOLDERS
// (rounded from one typical blocks run) for the RTL bench's quick cases only, not a measurement.  Plusargs override after the file: +seed= +temp= +fref= +tie= +div_phase0=
// +div_start= +ref_t0= +dco_l1m= +dco_flc= +ref_jit= +pd_jit= +pd_meta=.
//
// Read hierarchically by benches and assertions: phase_err_ps (at each REF rise), f_dco_hz,
// n_ref, fine_code, div_running, n_meta, code_errs; set by tests: temp_c, force_units.
`timescale 1ns / 1fs
module pll_analog #(parameter string PARAMS = "") (
    input  logic [6:0]  coarse,
    input  logic [63:0] fine,
    input  logic        div_rst,
    input  logic [2:0]  div_sel,
    output logic        ref_clk,
    output logic        early,
    output logic        cnt_clk
);
    // ---------------------------------------------------------------- parameters
    real    f_ref_hz           = 125.0e6;
    integer div_ratio          = 32;
    real    t_nom_c            = 27.0;    // temperature of the band table
    real    f32 [0:127];                  // Hz at fine 32, t_nom_c
    real    kf  [0:127];                  // Hz a unit (signed: > 0 when a higher code is faster)
    real    nl  [0:127];                  // fine step's rise across the codes, of its mean
    real    tc1                = 25.0e-6;  // 1/K
    real    tc2                = 0.0;      // 1/K^2
    real    div_retime_cycles  = 1.5;
    real    div_restart_cycles = 15.0;     // index 3 (div_sel 000)
    real    div_restart_cycles_n0 = -1.0e9; // index 0; -1e9: absent (D3 - 3)
    real    div_restart_cycles_n7 = -1.0e9; // index 7; -1e9: absent (D3 + 4)
    real    div_rst_delay_ps   = 0.0;     // the logic's REF fall to div_rst at the divider
    real    fine_delay_ps      = 1500.0;  // the logic's REF fall to the fine lines (DR-23)
    real    tap4_lead_cycles   = 2.0;
    real    pd_tie_ps          = 0.0;
    real    pd_delay_ps        = 340.0;
    real    pd_meta_ps         = 0.05;
    real    coarse_delay_ps    = -2000.0; // latch edge (REF rise) to the band's effective switch
                                          // (placeholder: band_switch at typ, rounded)
    real    dco_l1m_dbc        = -300.0;   // white FM at 1 MHz; -300: none
    real    dco_fl_corner_hz   = 0.0;      // flicker FM corner; 0: none
    real    ref_jit_ps         = 0.0;
    real    pd_jit_ps          = 0.0;
    real    div_phase0         = 0.0;      // DCO cycles: the divider's state at time 0
    real    div_start_ns       = 0.0;      // the divider starts (from div_phase0) at this time
    real    ref_t0_ns          = 2.0;      // first REF rise
    integer seed               = 1;

    // ---------------------------------------------------------------- observables and knobs
    real    temp_c;                        // settable by a test (a ramp)
    real    force_units        = 0.0;      // settable: a frequency step in fine units
    real    phase_err_ps       = 0.0;      // DIV - REF at the last REF rise
    real    f_dco_hz;
    integer n_ref              = 0;
    integer fine_code          = 0;
    integer n_meta             = 0;
    integer code_errs          = 0;
    bit     div_running        = 1'b0;
    bit     loaded             = 1'b0;
    logic   div                = 1'b0;     // DIV itself (for waveforms)

    // ---------------------------------------------------------------- random numbers
    longint unsigned rs;
    function automatic real urand();       // xorshift64*, uniform in (0, 1)
        rs ^= rs >> 12; rs ^= rs << 25; rs ^= rs >> 27;
        return ((rs * 64'h2545F4914F6CDD1D) >> 11) * 1.0 / 9007199254740992.0 + 1.0e-17;
    endfunction
    function automatic real gauss();       // Box-Muller
        return $sqrt(-2.0 * $ln(urand())) * $cos(6.283185307179586 * urand());
    endfunction

    // ---------------------------------------------------------------- parameter file
    integer n_f32 = 0, n_kf = 0, n_nl = 0, k_rd;
    // the parameter names: a reg vector (Icarus compares string variables unreliably here)
    typedef reg [8*64:1] name_t;
    // the indexed names are scanned from a string copy (Verilator scans a wide vector from its
    // leading zero bytes)
    task automatic set_param(input name_t name, input real v);
        int k;
        string sn;
        sn = $sformatf("%0s", name);
        if ($sscanf(sn, "f32_%d", k) == 1) f32[k] = v;
        else if ($sscanf(sn, "kf_%d", k) == 1) kf[k] = v;
        else if ($sscanf(sn, "nl_%d", k) == 1) nl[k] = v;
        else if (name == "f_ref_hz")           f_ref_hz = v;
        else if (name == "div_ratio")          div_ratio = $rtoi(v);
        else if (name == "t_nom_c")            t_nom_c = v;
        else if (name == "tc1_per_k")          tc1 = v;
        else if (name == "tc2_per_k2")         tc2 = v;
        else if (name == "div_retime_cycles")  div_retime_cycles = v;
        else if (name == "div_restart_cycles") div_restart_cycles = v;
        else if (name == "div_restart_cycles_n0") div_restart_cycles_n0 = v;
        else if (name == "div_restart_cycles_n7") div_restart_cycles_n7 = v;
        else if (name == "div_rst_delay_ps")   div_rst_delay_ps = v;
        else if (name == "fine_delay_ps")      fine_delay_ps = v;
        else if (name == "tap4_lead_cycles")   tap4_lead_cycles = v;
        else if (name == "pd_tie_ps")          pd_tie_ps = v;
        else if (name == "pd_delay_ps")        pd_delay_ps = v;
        else if (name == "pd_meta_ps")         pd_meta_ps = v;
        else if (name == "coarse_delay_ps")    coarse_delay_ps = v;
        else if (name == "dco_l1m_dbc")        dco_l1m_dbc = v;
        else if (name == "dco_fl_corner_hz")   dco_fl_corner_hz = v;
        else if (name == "ref_jit_ps")         ref_jit_ps = v;
        else if (name == "pd_jit_ps")          pd_jit_ps = v;
        else if (name == "div_phase0")         div_phase0 = v;
        else if (name == "ref_t0_ns")          ref_t0_ns = v;
        else if (name == "div_start_ns")       div_start_ns = v;
        else if (name == "seed")               seed = $rtoi(v);
        else if (name == "noise_src") ;        // 1: the phase_noise part's levels, 0: the limits
        else $fatal(1, "pll_analog: unknown parameter %0s", name);
    endtask

    function automatic reg [7:0] first_char(input name_t x);
        for (int i = 64; i >= 1; i--) if (x[8*i -: 8] != 8'd0) return x[8*i -: 8];
        return 8'd0;
    endfunction

    task automatic read_params(input string path);
        integer fd, n;
        string line, sn;
        name_t nm;
        real v;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "pll_analog: cannot open parameter file %0s", path);
        while ($fgets(line, fd)) begin
            nm = '0;
            n = $sscanf(line, "%s %f", nm, v);
            if (n < 1 || first_char(nm) == "#" || first_char(nm) == 8'd0) continue;   // blank, comment
            if (n != 2) $fatal(1, "pll_analog: unparsed line in %0s: %0s", path, line);
            sn = $sformatf("%0s", nm);
            if ($sscanf(sn, "f32_%d", k_rd) == 1) n_f32++;
            if ($sscanf(sn, "kf_%d", k_rd) == 1) n_kf++;
            if ($sscanf(sn, "nl_%d", k_rd) == 1) n_nl++;
            set_param(nm, v);
        end
        $fclose(fd);
        if (n_f32 != 128 || n_kf != 128 || n_nl != 128)
            $fatal(1, "pll_analog: %0s has %0d f32_K, %0d kf_K and %0d nl_K lines, not 128 each",
                   path, n_f32, n_kf, n_nl);
    endtask

    // built-in placeholders (see the header): 1/f^2 linear in the code, kf as f^3
    task automatic defaults();
        real a, b, f;
        a = 1.0 / (4.18e9 * 4.18e9);
        b = 1.0 / (3.80e9 * 3.80e9);
        for (int k = 0; k < 128; k++) begin
            f = 1.0 / $sqrt(a + (b - a) * k / 127.0);
            f32[k] = f;
            kf[k] = 105.0e3 * (f / 4.0e9) * (f / 4.0e9) * (f / 4.0e9);
            nl[k] = 0.0;
        end
    endtask

    // ---------------------------------------------------------------- the DCO
    real t_a = 0.0, phi_a = 0.0, f_now = 4.0e9;
    real c_fm = 0.0;                       // white-FM constant c (s)
    real sig_fm = 0.0;                     // timing random walk a REF cycle (s)
    real y_fl = 0.0;                       // flicker FM, fractional
    real yfl_s [0:4];
    real yfl_a [0:4];
    real yfl_b [0:4];

    function automatic integer therm_code(input logic [63:0] l);
        integer n;
        n = $countones(l);
        if (n < 64 && l !== ((64'd1 << n) - 64'd1)) return -1;
        return n;
    endfunction

    function automatic real f_of(input integer c, input integer n, input real t);
        real m, f, dt;
        m = n - 32;
        f = f32[c] + kf[c] * (m + nl[c] * m * (m + 1.0) / 126.0) + force_units * kf[c];
        dt = t - t_nom_c;
        return f * (1.0 + tc1 * dt + tc2 * dt * dt) * (1.0 + y_fl);
    endfunction

    function automatic real phi_now();
        return phi_a + f_now * ($realtime - t_a) * 1.0e-9;
    endfunction

    // the band in effect: coarse through the core's latch (REF rise) and drivers
    // eff_ok: from the first REF rise, when the core's latch first passes a code, the band the
    // logic set at its reset is in effect; before it the DCO runs at its start frequency (the
    // same in a 4-state simulator, codes X, and a 2-state one, codes 0).  A change of coarse
    // comes at a REF fall, at most one a REF period, and t_coarse is less than a period: the
    // process waits t_coarse and takes the code then (no intra-assignment delay, which not
    // every simulator schedules)
    logic [6:0] coarse_eff;
    bit  eff_ok = 1'b0;
    real t_coarse = 0.0;                   // ns from a change of coarse to coarse_eff's
    always @(coarse) begin
        #(t_coarse);
        coarse_eff = coarse;
    end
    // div_rst as the divider sees it: div_rst_delay_ps after the logic's change
    logic div_rst_d;
    real  t_rst_d = 0.0;
    always @(div_rst) begin
        if (t_rst_d > 0.0) #(t_rst_d);
        div_rst_d = div_rst;
    end
    // the fine lines as the DCO sees them: fine_delay_ps after the logic's change (at most one
    // a REF period, and the delay is less than a period)
    logic [63:0] fine_eff;
    real t_fine = 0.0;
    always @(fine) begin
        if (t_fine > 0.0) #(t_fine);
        fine_eff = fine;
    end

    task automatic reanchor();
        integer n;
        phi_a = phi_now();
        t_a = $realtime;
        if (!loaded || !eff_ok) return;
        // unknown or non-thermometer codes (also the delta-cycle mixes of a reset) keep the
        // frequency; check_codes() at each REF rise counts them where they persist
        if (((^coarse_eff) === 1'bx) || ((^fine_eff) === 1'bx)) return;
        n = therm_code(fine_eff);
        if (n < 0) return;
        fine_code = n;
        f_now = f_of(coarse_eff, n, temp_c);
        f_dco_hz = f_now;
    endtask

    // at each REF rise (the logic's codes have been steady since REF fall): known, a
    // thermometer fine code, 0..63
    task automatic check_codes();
        if (((^coarse) === 1'bx) || ((^fine) === 1'bx) || therm_code(fine) < 0 || therm_code(fine) > 63)
            code_errs++;
    endtask

    always @(coarse_eff or eff_ok or fine_eff or temp_c or force_units) reanchor();

    // ---------------------------------------------------------------- set-up at time 0
    initial begin
        string path;
        defaults();
        temp_c = t_nom_c;
        path = PARAMS;
        if ($value$plusargs("params=%s", path)) ;
        if (path != "") read_params(path);
        temp_c = t_nom_c;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("temp=%f", temp_c)) ;
        if ($value$plusargs("fref=%f", f_ref_hz)) ;
        if ($value$plusargs("tie=%f", pd_tie_ps)) ;
        if ($value$plusargs("div_phase0=%f", div_phase0)) ;
        if ($value$plusargs("ref_t0=%f", ref_t0_ns)) ;
        if ($value$plusargs("div_start=%f", div_start_ns)) ;
        if ($value$plusargs("dco_l1m=%f", dco_l1m_dbc)) ;
        if ($value$plusargs("dco_flc=%f", dco_fl_corner_hz)) ;
        if ($value$plusargs("ref_jit=%f", ref_jit_ps)) ;
        if ($value$plusargs("pd_jit=%f", pd_jit_ps)) ;
        if ($value$plusargs("pd_meta=%f", pd_meta_ps)) ;
        if ($value$plusargs("coarse_delay=%f", coarse_delay_ps)) ;
        if ($value$plusargs("fine_delay=%f", fine_delay_ps)) ;
        if ($value$plusargs("div_rst_delay=%f", div_rst_delay_ps)) ;
        t_fine = (fine_delay_ps > 0.0) ? fine_delay_ps * 1.0e-3 : 0.0;
        t_rst_d = (div_rst_delay_ps > 0.0) ? div_rst_delay_ps * 1.0e-3 : 0.0;
        fine_eff = fine;
        div_rst_d = div_rst;
        // the logic sets coarse on REF fall; the latch passes it half a REF period later. An
        // effective delay that puts the step before the logic's own change (the switch's phase
        // loss larger than half a REF period of the band step) is held at that change: the part
        // of the phase before it, (0 - t_coarse) x (band step) / f, is left out (0.04 ps for
        // -59 ps at typ)
        t_coarse = 0.5e9 / f_ref_hz + coarse_delay_ps * 1.0e-3;
        if (t_coarse < 0.0) begin
            $display("pll_analog: coarse_delay_ps %.1f is before the REF fall; held at it (%.1f ps left out)",
                     coarse_delay_ps, -t_coarse * 1.0e3);
            t_coarse = 0.0;
        end
        rs = 64'h9E3779B97F4A7C15 ^ (64'(seed) * 64'hBF58476D1CE4E5B9);
        void'(urand()); void'(urand());
        // white FM: L(1 MHz) = f0^2 c / (1 MHz)^2
        c_fm = (10.0 ** (dco_l1m_dbc / 10.0)) * 1.0e12 / (4.0e9 * 4.0e9);
        sig_fm = $sqrt(c_fm / f_ref_hz);
        // flicker FM: S_y = h / df with h = 2 c fc; a section a decade, pole p, one-sided
        // S = S0 / (1 + (df/p)^2) with S0 = h / (0.682 p) (0.682 = (pi/2)/ln 10 sums the
        // decades to h / df); variance S0 p pi / 2
        for (int i = 0; i < 5; i++) begin
            real p, var0;
            p = 1.0e3 * (10.0 ** i);
            var0 = (2.0 * c_fm * dco_fl_corner_hz) / (0.682 * p) * p * 3.141592653589793 / 2.0;
            yfl_a[i] = $exp(-6.283185307179586 * p / f_ref_hz);
            yfl_b[i] = $sqrt(var0 * (1.0 - yfl_a[i] * yfl_a[i]));
            yfl_s[i] = (dco_fl_corner_hz > 0.0) ? $sqrt(var0) * gauss() : 0.0;
        end
        y_fl = 0.0;
        for (int i = 0; i < 5; i++) y_fl += yfl_s[i];
        loaded = 1'b1;
        t_a = $realtime;
        phi_a = 0.0;
        reanchor();
    end

    // ---------------------------------------------------------------- the divider
    real phi_d, phi_c;                     // phases of a DIV rise and of a /4-tap rise
    real phi_first = -1.0e30;              // the first DIV rise after a restart
    integer kd, kc;                        // index of the next DIV and tap edge (even: rising)

    // the first DIV rise after the retimed release, DCO cycles, at landing index n
    function automatic real restart_cycles(input logic [2:0] sel);
        integer n;
        real d0, d7;
        n = 3 - sel[0] - 2 * sel[1] + 4 * sel[2];
        d0 = (div_restart_cycles_n0 > -1.0e8) ? div_restart_cycles_n0 : div_restart_cycles - 3.0;
        d7 = (div_restart_cycles_n7 > -1.0e8) ? div_restart_cycles_n7 : div_restart_cycles + 4.0;
        if (n <= 3) return d0 + (div_restart_cycles - d0) * n / 3.0;
        return div_restart_cycles + (d7 - div_restart_cycles) * (n - 3) / 4.0;
    endfunction
    integer n_land = 3;                    // the landing index of the last restart

    task automatic start_at(input real pd, input real from);
        phi_d = pd;
        phi_c = pd - tap4_lead_cycles;
        kd = $rtoi($ceil((from - phi_d) / (div_ratio / 2.0)));
        kc = $rtoi($ceil((from - phi_c) / 2.0));
        div = (kd % 2 != 0);
        cnt_clk = (kc % 2 != 0);
    endtask

    initial begin
        real p, pt, pv, dt;
        cnt_clk = 1'b0;
        wait (loaded);
        if (div_start_ns > $realtime) #(div_start_ns - $realtime);
        start_at(phi_now() + div_phase0, phi_now());   // the divider's state: div_phase0 cycles
        div_running = 1'b1;                             // before its next DIV rise
        forever begin
            if (div_rst_d === 1'b1) begin
                div_running = 1'b0;
                div = 1'b0;
                cnt_clk = 1'b0;
                @(negedge div_rst_d);
                begin
                    real k0;
                    k0 = $ceil(phi_now() + div_retime_cycles - 0.5);
                    n_land = 3 - div_sel[0] - 2 * div_sel[1] + 4 * div_sel[2];
                    start_at(k0 + restart_cycles(div_sel), k0);
                    phi_first = phi_d;
                    div = 1'b0;                    // held low until the first rise
                    kd = 0;
                    cnt_clk = 1'b0;
                    kc = (kc + 1) & ~1;            // the tap's first edge after k0 is a rise
                    div_running = 1'b1;
                end
            end
            pv = phi_d + kd * (div_ratio / 2.0);
            pt = phi_c + kc * 2.0;
            p = (pv < pt) ? pv : pt;
            dt = (p - phi_now()) / f_now * 1.0e9;
            if (dt > 1.0e-6) begin                  // more than the 1 fs time step away
                #(dt);
                if (div_rst_d === 1'b1) continue;
                if (phi_now() < p - f_now * 2.0e-15) continue;   // the DCO slowed while waiting
            end
            if (pv <= p) begin div = (kd % 2 == 0); kd++; end
            if (pt <= p) begin cnt_clk = (kc % 2 == 0); kc++; end
        end
    end

    // ---------------------------------------------------------------- REF and the detector
    // the SR latch's output: the decision pd_delay_ps after its REF rise (less than a period)
    bit   d_pend = 1'b0;
    event dec_ev;
    always @(dec_ev) begin
        #(pd_delay_ps * 1.0e-3);
        early = d_pend;
    end

    initial begin
        real tk, jk, ph, x, skew, s;
        bit d;
        ref_clk = 1'b0;
        early = 1'b0;
        wait (loaded);
        forever begin
            jk = (ref_jit_ps > 0.0) ? ref_jit_ps * 1.0e-3 * gauss() : 0.0;
            tk = ref_t0_ns + n_ref * 1.0e9 / f_ref_hz + jk;
            if (tk > $realtime) #(tk - $realtime);
            // REF rises once this edge's decision, count and noise are done, so that whatever
            // wakes on it reads them the same in any simulator
            check_codes();
            if (!eff_ok) begin
                eff_ok = 1'b1;
                coarse_eff = coarse;
                reanchor();
            end
            // the DIV edge that sets the latch
            ph = phi_now();
            if (div_rst_d === 1'b1) skew = 1.0e6;                        // DIV held low: late
            else if (!div_running)                                        // not started yet
                skew = (div_start_ns - $realtime) * 1.0e3 + div_phase0 / f_now * 1.0e12;
            else if (ph < phi_first) skew = (phi_first - ph) / f_now * 1.0e12; // before the first rise
            else begin
                x = ph - phi_d;
                x = x - div_ratio * $floor(x / div_ratio);
                if (x < div_ratio / 2.0) skew = -x / f_now * 1.0e12;
                else skew = (div_ratio - x) / f_now * 1.0e12;
            end
            phase_err_ps = skew;
            s = skew + ((pd_jit_ps > 0.0) ? pd_jit_ps * gauss() : 0.0);
            if (s - pd_tie_ps < pd_meta_ps / 2.0 && pd_tie_ps - s < pd_meta_ps / 2.0) begin
                d = (urand() < 0.5);
                n_meta++;
            end else d = (s < pd_tie_ps);
            d_pend = d;
            -> dec_ev;
            n_ref++;
            // the DCO's noise for the next cycle
            if (sig_fm > 0.0 || dco_fl_corner_hz > 0.0) begin
                reanchor();
                phi_a += f_now * sig_fm * gauss();
                if (dco_fl_corner_hz > 0.0) begin
                    y_fl = 0.0;
                    for (int i = 0; i < 5; i++) begin
                        yfl_s[i] = yfl_a[i] * yfl_s[i] + yfl_b[i] * gauss();
                        y_fl += yfl_s[i];
                    end
                    reanchor();
                end
            end
            ref_clk = 1'b1;
            #(0.5e9 / f_ref_hz);
            ref_clk = 1'b0;
        end
    end
endmodule
