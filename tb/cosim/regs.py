"""The register file that tb/cosim/pll_ctrl_cosim.sv plays into pll_ctrl before REF starts.

    write_regs(path, {"PRESET": (64 | 40 << 8), "GAIN_ACQ": ..., "CTRL": 0x0003})

Names or addresses (rtl/regs.sv's map); values are the 16-bit words. The file holds hex words
in pairs (address, data): CTRL first with enable cleared, then the other registers in address
order, then CTRL as given (its enable bit 1 unless the value clears it), so that the sequencer
stays in RESET during the load and leaves it at REF's first fall. The shell writes one pair a
pulse of the deck's load clock (load_pulses, load_clock).
"""
ADDR = {"CTRL": 0x00, "GAIN_ACQ": 0x01, "GAIN_TRK": 0x02, "GEAR": 0x03, "PRESET": 0x04,
        "BIAS_WAIT": 0x05, "WIN_SHORT": 0x06, "WIN_LONG": 0x07, "RATIO": 0x08, "KF_INV": 0x09,
        "ACQ_TIMEOUT": 0x0A, "LOCK_CFG": 0x0B, "HANDOVER": 0x0C, "CHECK": 0x0D, "STEP_F": 0x0E,
        "STEP_S": 0x0F}
CTRL_DEFAULT = 0x0001
NMAX = 64


def words(regs):
    """[(address, data)] in the order the shell writes them."""
    vals = {}
    for k, v in regs.items():
        a = ADDR[k.upper()] if isinstance(k, str) else int(k)
        if not 0 <= a <= 0x0F:
            raise ValueError(f"register {k!r}: address 0x{a:02x} is not a writable register")
        v = int(v)
        if not 0 <= v <= 0xFFFF:
            raise ValueError(f"register {k!r}: value {v} is not a 16-bit word")
        vals[a] = v
    ctrl = vals.pop(0x00, CTRL_DEFAULT) & ~0x0018          # restart, lol_clear: not in a file
    seq = [(0x00, ctrl & ~0x0001)] + sorted(vals.items()) + [(0x00, ctrl)]
    if len(seq) > NMAX:
        raise ValueError(f"{len(seq)} writes; the shell takes {NMAX}")
    return seq


def write_regs(path, regs):
    with open(path, "w") as f:
        f.write("// address data, written by tb/cosim/regs.py\n")
        for a, d in words(regs):
            f.write(f"{a:02x} {d:04x}\n")
    return path


def preset_regs(coarse, fine, gains=None, ctrl=0x0003):
    """The loop deck's registers: preset mode at the given codes; the gains written only when
    given (None leaves GAIN_ACQ, GAIN_TRK and GEAR at their reset defaults, as a die has them);
    ctrl 0x0003 is enable and preset mode (0x0007 adds clk_en_force)."""
    r = {"PRESET": (coarse & 0x7F) | ((fine & 0x3F) << 8)}
    if gains is not None:
        r.update({
            "GAIN_ACQ": (gains["beta_acq"] & 0xF) | ((gains["alpha_acq"] & 0xFF) << 8),
            "GAIN_TRK": (gains["beta_trk"] & 0xF) | ((gains["alpha_trk"] & 0xFF) << 8),
            "GEAR": gains["gear_rev"] & 0x1F})
    r["CTRL"] = ctrl
    return r


def preset_file(path, coarse, fine, gains=None, ctrl=0x0003):
    """The loop deck's file (preset_regs) written to path."""
    return write_regs(path, preset_regs(coarse, fine, gains, ctrl))


def load_pulses(regs):
    """The pulses of the load clock that the shell needs for this file: one a pair."""
    return len(words(regs))


def load_clock(n, t0=1.05e-9, period=0.25e-9, edge=20e-12, vdd="{vdd}"):
    """A PWL source's value for n pulses of the load clock from t0 (high for half a period):
    a finite train, so that the deck keeps no breakpoint of it after the load."""
    pts = ["0 0"]
    for k in range(n):
        r = t0 + k * period
        f = r + period / 2
        pts += [f"{r:.6g} 0", f"{r + edge:.6g} {vdd}", f"{f:.6g} {vdd}", f"{f + edge:.6g} 0"]
    return "pwl(" + " ".join(pts) + ")"
