"""What the sense benches share: one sample's decks of benches/sense*.sp in $SIGNOFF_DIR.

A deck with a '.param ain=' line (benches/sense.sp) gets the pilot's amplitude at the input pins
at signoff's corner ($SIGNOFF_CORNER; benches/pilot.py, design review T12): half the peak
differential a side. A corner that benches/pilot.py does not know stops the bench.

The decks include signoff's header (corner, temperature, vdd, mismatch seed) and its netlist of
the chain's leaf cells (kp_sbias, kp_tap, kp_rfsw, kp_det, kp_cmp), then spice/kp_sense.spice,
in place of their own .include lines. Every run of one sample is the same netlist but for its
.param values, so it draws the same mismatch: run() checks that the detectors' operating point
is the same to the last printed digit in every run of a bench (it would differ if it did not).
"""

import os
import re
import subprocess
import threading
import time

from pilot import pin_mv

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("kp_sbias", "kp_tap", "kp_rfsw", "kp_det", "kp_cmp", "kp_sense")
INCLUDE = re.compile(r"^\.include \$ROOT/spice/(kp_\w+)\.spice\n", re.M)
MEAS = re.compile(r"^(sense_\w+)\s*=\s*(\S+)", re.M)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# ngspice runs at once, one thread each (SENSE_JOBS, default 1: signoff already runs the
# samples of a corner side by side, as many as its -j)
JOBS = max(1, int(os.environ.get("SENSE_JOBS", "1")))


class BenchError(Exception):
    pass


class Env:
    """$SIGNOFF_DIR, the header and the netlist, and the deck's environment file there."""

    def __init__(self, who):
        self.who = who
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        env = {k: os.environ.get(k, "") for k in names}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)} (run through signoff sim or signoff run)")
        self.folder = env["SIGNOFF_DIR"]
        for path in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]):
            if not os.path.isfile(path):
                raise BenchError(f"missing: {path}")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not self.vdd > 0:
            raise BenchError("SIGNOFF_VDD not set")
        corner = os.environ.get("SIGNOFF_CORNER", "")
        try:
            self.ain = pin_mv(corner) / 2e3   # V peak a side
        except ValueError as error:
            raise BenchError(str(error)) from None
        with open(os.path.join(self.folder, "sense_env.spice"), "w") as handle:
            handle.write("* the sense benches' netlists: signoff's header and cells, then kp_sense\n")
            for path in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         os.path.join(ROOT, "spice", "kp_sense.spice")):
                handle.write(f".include {path}\n")
        pdk = os.environ.get("PDK_ROOT", "")
        osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        for name in OSDI:
            path = os.path.join(osdi, name)
            if not os.path.isfile(path):
                raise BenchError(f"kit OSDI model missing: {path}")
            lines.append(f"osdi {path}")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.count = 0
        self.core_s = 0.0
        self.op = None
        self.lock = threading.Lock()

    def deck(self, template, name, params, tran=None, extra=""):
        """template with its includes replaced by sense_env.spice, its .param lines set (ain, where
        it has one, to the corner's pilot) and the lines extra (seeded sources) ahead of its
        .control."""
        text = open(os.path.join(ROOT, "benches", template)).read()
        found = INCLUDE.findall(text)
        if sorted(found) != sorted(CELLS):
            raise BenchError(f"benches/{template}: expected .include lines for {CELLS}, found {found}")
        first = INCLUDE.search(text).start()
        text = INCLUDE.sub("", text)
        text = text[:first] + ".include sense_env.spice\n" + text[first:]
        if re.search(r"^\.param ain=", text, re.M):
            params = {"ain": f"{self.ain:.6g}", **params}
        for key, value in params.items():
            pattern = re.compile(rf"^\.param {key}=\S+$", re.M)
            if len(pattern.findall(text)) != 1:
                raise BenchError(f"benches/{template}: expected one '.param {key}=...' line")
            text = pattern.sub(f".param {key}={value}", text)
        if tran is not None:
            pattern = re.compile(r"^tran \S+ (\S+) 0 \S+$", re.M)
            if len(pattern.findall(text)) != 1:
                raise BenchError(f"benches/{template}: expected one 'tran STEP STOP 0 STEP' line")
            text = pattern.sub(lambda m: f"tran {tran} {m.group(1)} 0 {tran}", text)
        if extra:
            if text.count("\n.control\n") != 1:
                raise BenchError(f"benches/{template}: expected one .control line")
            text = text.replace("\n.control\n", "\n" + extra + ".control\n")
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)
        return name

    def run(self, deck, expect):
        """ngspice -b on one deck; its sense_* measures as floats. Fails on a non-zero exit, an
        error line, a failed or missing measure, or an operating point unlike the sample's."""
        start = time.monotonic()
        log = os.path.join(self.folder, deck.replace(".sp", ".log"))
        with open(log, "w") as handle:
            rc = subprocess.call(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                 stderr=subprocess.STDOUT)
        text = open(log).read()
        bad = [line for line in text.splitlines()
               if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line.lower()
               or "timestep too small" in line.lower() or "failed" in line.lower()]
        if rc != 0 or bad:
            raise BenchError(f"{deck}: ngspice exit {rc}; {bad[:3]} (see {log})")
        values = {}
        for name, value in MEAS.findall(text):
            try:
                values[name] = float(value)
            except ValueError:
                raise BenchError(f"{deck}: {name} = {value} (see {log})") from None
        missing = [name for name in expect if name not in values]
        if missing:
            raise BenchError(f"{deck}: no {missing} (see {log})")
        elapsed = time.monotonic() - start
        with self.lock:
            self.count += 1
            self.core_s += elapsed
            if "sense_d1_op_v" in values:
                op = (values["sense_d1_op_v"], values["sense_d2_op_v"])
                if self.op is None:
                    self.op = op
                elif op != self.op:
                    raise BenchError(f"{deck}: operating point {op} unlike the sample's first run "
                                     f"{self.op}: not the same mismatch draw")
        return values
