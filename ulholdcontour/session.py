"""One libngspice session per worker process."""

import logging
import re
from dataclasses import dataclass, field

import numpy as np

from InSpice.Spice.NgSpice.Shared import NgSpiceShared

logging.getLogger("InSpice").setLevel(logging.CRITICAL)

# ngspice prints these on stderr in normal runs
BENIGN = re.compile(
    r"^(Using |Note:|Warning: (?!.*timestep)|Doing analysis|Total analysis|"
    r"Initial Transient|No. of Data|Reference value|Circuit: |Trying |"
    r"Supplies reduced|Using SPARSE|doAnalyses: *$|\s*$)"
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    vectors: dict
    converged: bool
    remedy: str = ""
    messages: list = field(default_factory=list)


class Session:
    """Loads a deck once and reruns it with new parameters.

    libngspice keeps global state, so a process holds at most one session.
    """

    instance = None

    def __init__(self):
        if Session.instance is not None:
            raise SimulationError("one libngspice session per process")
        Session.instance = self
        self.spice = NgSpiceShared.new_instance()
        self.version = str(self.spice.ngspice_version)
        self.loaded = False
        self.deck = None
        # parameter values as the circuit holds them, so that a run alters only what changed
        self.values = {}

    def load(self, deck_text):
        self._command("set ngbehavior=hsa")
        self._command("set ng_nomodcheck")
        self._command("set num_threads=1")
        self.spice.clear_output()
        try:
            self.spice.load_circuit(deck_text)
        except Exception as error:
            raise SimulationError(f"deck did not load: {error}\n{self.spice.stdout}") from error
        errors = [line for line in self.spice._stderr if not BENIGN.match(line)]
        if errors:
            raise SimulationError("deck did not load:\n" + "\n".join(errors))
        self.values = {}
        self.deck = deck_text
        self.loaded = True

    def _command(self, text):
        try:
            self.spice.exec_command(text)
        except Exception as error:
            raise SimulationError(f"{text}: {error}: {self.spice.stderr}") from error

    def transient(self, params, step, stop, max_step, names):
        """Runs one transient; retries at half the step, then with gear."""
        attempts = [("", max_step, "trap"), ("half step", max_step / 2, "trap"),
                    ("gear", max_step / 2, "gear")]
        messages = []
        for remedy, tmax, method in attempts:
            run = self._attempt(params, step, stop, tmax, method, names)
            messages += run.messages
            if run.converged:
                run.remedy = remedy
                run.messages = messages
                return run
        return Run({}, False, "gave up", messages)

    def _alter(self, params):
        for name, value in params.items():
            text = f"{value:.9g}"
            if self.values.get(name) != text:
                self._command(f"alterparam {name}={text}")
                self.values[name] = text

    def operating_point(self, params, names):
        """Node voltages of the DC solution, with any .ic values taken as its first guess."""
        self.spice.clear_output()
        self._alter(params)
        self._command("reset")
        self.spice.clear_output()
        try:
            self.spice.exec_command("op")
        except Exception as error:
            return Run({}, False, messages=[str(error)])
        messages = [line for line in self.spice._stderr if not BENIGN.match(line)]
        if messages:
            return Run({}, False, messages=messages)
        plot = self.spice.plot(None, self.spice.last_plot)
        missing = [name for name in names if name not in plot]
        if missing:
            return Run({}, False, messages=[f"vector {missing[0]} missing"])
        vectors = {name: float(np.real(np.asarray(plot[name].to_waveform(), dtype=complex))[0])
                   for name in names}
        self.spice.destroy(self.spice.last_plot)
        return Run(vectors, True)

    def _attempt(self, params, step, stop, max_step, method, names):
        self.spice.clear_output()
        self._alter(params)
        self._command(f"option method={method}")
        self._command("reset")
        self.spice.clear_output()
        failed = ""
        try:
            self.spice.exec_command(f"tran {step:.6g} {stop:.9g} 0 {max_step:.6g}")
        except Exception as error:
            failed = str(error)
        messages = [line for line in self.spice._stderr if not BENIGN.match(line)]
        if failed or messages:
            return Run({}, False, messages=messages + ([failed] if failed else []))

        plot = self.spice.plot(None, self.spice.last_plot)
        vectors = {}
        for name in ["time"] + list(names):
            if name not in plot:
                return Run({}, False, messages=[f"vector {name} missing"])
            vectors[name] = np.real(np.asarray(plot[name].to_waveform(), dtype=complex))
        if len(vectors["time"]) < 2 or vectors["time"][-1] < stop * (1 - 1e-6):
            return Run({}, False, messages=[f"stop time not reached ({vectors['time'][-1]:.6g} of {stop:.6g})"])
        self.spice.destroy(self.spice.last_plot)
        return Run(vectors, True)
