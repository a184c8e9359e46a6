"""Checks of the AMI model through pyibis-ami: the library built from source, AMI_Init on the long channel's
impulse response, its pulse and peak-distortion eye against the link model's; the model bench's AMI step."""
import logging
import os
import subprocess
from pathlib import Path

import numpy as np

from txslice.slice import UI

ROOT = Path(__file__).resolve().parent.parent

SOURCE = ROOT / "ibis" / "tx_slice_ami.c"
SIM_CORNER = {"tt": "typ", "slow": "min", "fast": "max"}     # pyibis-ami's corner names for the Corner parameter
ERROR_PREFIX = "tx_slice error:"


class CheckError(RuntimeError):
    """A check that can't run or whose input is garbled."""


def build_library(tables, folder):
    """cc -O2 -fPIC -shared of the executable with these tables into folder; returns the library's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "tx_slice_ami.so"
    command = [os.environ.get("CC", "cc"), "-O2", "-fPIC", "-shared", "-I", str(SOURCE.parent), str(SOURCE),
               str(tables), "-o", str(library), "-lm"]
    try:
        proc = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise CheckError(f"the C compiler did not run: {exc}") from exc
    if proc.returncode != 0 or not library.is_file():
        raise CheckError(f"the library did not build: {proc.stderr.strip()[:500]}")
    return library


def parse_ibs(path):
    """pyibis-ami's IBIS parser on the file: its model, or CheckError with every error and warning."""
    from pyibisami.ibis.file import IBISModel
    with _warnings_caught() as caught:
        try:
            ibis = IBISModel(str(path))
        except (ValueError, OSError) as exc:
            raise CheckError(f"{path}: {exc}") from exc
    problems = caught + ([ibis.ibis_parsing_errors] if ibis.ibis_parsing_errors != "Success!" else [])
    if problems:
        raise CheckError(f"{path}: " + "; ".join(problems))
    return ibis


def parse_ami(path):
    """pyibis-ami's AMI parameter parser and configurator on the file; CheckError on any error or warning."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.parser import parse_ami_file_contents
    text = Path(path).read_text()
    try:
        errors, warnings, *_ = parse_ami_file_contents(text)
        with _warnings_caught() as caught:
            config = AMIParamConfigurator(text)
    except RuntimeError as exc:
        raise CheckError(f"{path}: {exc}") from exc
    if errors or warnings or caught or config.ami_parsing_errors:
        raise CheckError(f"{path}: {errors + warnings + caught + list(config.ami_parsing_errors)}")
    return config


class _warnings_caught:
    """Collects what pyibis-ami logs at WARNING or above while it parses."""

    def __enter__(self):
        self.records = []
        handler = logging.Handler(logging.WARNING)
        handler.emit = lambda record: self.records.append(record.getMessage())
        self.handler = handler
        logging.getLogger("pyibisami").addHandler(handler)
        return self.records

    def __exit__(self, *exc):
        logging.getLogger("pyibisami").removeHandler(self.handler)
        return False


def run_init(library, config, corner, impulse, sample_interval, bit_time=UI, **codes):
    """AMI_Init through pyibis-ami's AMIModel on one impulse row (1/s) at a corner, codes overriding the .ami's
    defaults: (output impulse in 1/s, the model's message)."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    if corner not in SIM_CORNER:
        raise CheckError(f"no AMI corner for {corner!r}")
    impulse = np.asarray(impulse, dtype=float)
    if impulse.ndim != 1 or impulse.size < 2 or not np.all(np.isfinite(impulse)):
        raise CheckError("the impulse row must be a finite 1-D array")
    config.sim_corner = SIM_CORNER[corner]
    params = dict(config.input_ami_params)
    params.update(codes)
    init = AMIModelInitializer(params, info_params=config.info_ami_params)
    init.bit_time, init.sample_interval = bit_time, sample_interval
    init.channel_response = impulse
    model = AMIModel(str(library))
    model.initialize(init)
    message = model._msg.value.decode() if model._msg.value else ""      # AMIModel keeps AMI_Init's msg here
    return np.array(model.initOut[:impulse.size]), message


def pulse_of(impulse, sample_interval):
    """The pulse response of one UI of the stimulus: the impulse's running sum over a UI, times the interval."""
    per_ui = UI / sample_interval
    n = int(round(per_ui))
    if n < 2 or abs(per_ui - n) > 1e-6:
        raise CheckError(f"sample_interval {sample_interval:g} s is not a whole fraction of the UI")
    step = np.cumsum(np.asarray(impulse, dtype=float)) * sample_interval
    return step - np.concatenate((np.zeros(n), step[:-n]))


def pd_eye(pulse, sample_interval, sample_time):
    """Peak-distortion eye height (V) of a pulse of a lone one read at sample_time (s) and every UI from it:
    the cursor less the sum of every other UI's magnitude."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 4 or not np.all(np.isfinite(pulse)):
        raise CheckError("a pulse must be a finite 1-D array")
    t = np.arange(pulse.size) * sample_interval
    if not t[0] <= sample_time <= t[-1]:
        raise CheckError(f"sample time {sample_time:g} s lies outside the pulse")
    k = np.arange(-int(sample_time // UI), int((t[-1] - sample_time) // UI) + 1)
    values = np.interp(sample_time + k * UI, t, pulse)
    cursor = values[k == 0][0]
    if not cursor > 0:
        raise CheckError(f"the pulse's cursor {cursor:.4g} V is not positive")
    return float(cursor - np.abs(values[k != 0]).sum())


def compare(pulse, reference, sample_interval, sample_time, reference_eye=None):
    """(largest pulse difference at any sample, % of the reference's cursor; eye difference, % of the
    reference's peak-distortion eye; the pulse's eye, V)."""
    pulse, reference = np.asarray(pulse, dtype=float), np.asarray(reference, dtype=float)
    if pulse.shape != reference.shape:
        raise CheckError(f"pulse of {pulse.shape} samples against a reference of {reference.shape}")
    t = np.arange(reference.size) * sample_interval
    cursor = float(np.interp(sample_time, t, reference))
    if not cursor > 0:
        raise CheckError(f"the reference's cursor {cursor:.4g} V is not positive")
    eye_ref = pd_eye(reference, sample_interval, sample_time) if reference_eye is None else reference_eye
    if not eye_ref > 0:
        raise CheckError(f"the reference eye {eye_ref:.4g} V is closed")
    eye = pd_eye(pulse, sample_interval, sample_time)
    return (100 * float(np.abs(pulse - reference).max()) / cursor, 100 * abs(eye - eye_ref) / eye_ref, eye)


def corner_figures(library, config, corner, impulse, reference, sample_interval, sample_time, codes,
                   reference_eye=None):
    """AMI_Init at the corner and codes: {ami_pulse_error_pct, ami_eye_error_pct, ami_eye_pd_mv}."""
    out, message = run_init(library, config, corner, impulse, sample_interval, **codes)
    if message.startswith(ERROR_PREFIX) or not message:
        raise CheckError(f"AMI_Init refused the corner's own settings: {message!r}")
    pulse_error, eye_error, eye = compare(pulse_of(out, sample_interval), reference, sample_interval, sample_time,
                                          reference_eye)
    return {"ami_pulse_error_pct": pulse_error, "ami_eye_error_pct": eye_error, "ami_eye_pd_mv": 1e3 * eye}


def bench_figures(model, codes, corner_name, workdir):
    """The model bench's AMI step at a corner the AMI model holds ({} at slow_lowr): AMI_Init through the
    committed executable (ibis/tx_slice_tables.c, the one shipped) and through one built from this corner's fresh
    tables, each on the fresh model's long-channel impulse against its pulse at these codes. The shipped figures
    are ami_pulse_error_pct and ami_eye_error_pct; the fresh ones carry 'fresh' in their names."""
    from ibis import generate, sources
    if corner_name not in SIM_CORNER:
        return {}
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    data = sources.corner_data(model, codes, corner_name)
    data["commit"] = sources.commit()
    text = f"the model bench's AMI step at {corner_name}, commit {data['commit']}"
    tables = workdir / generate.TABLES_NAME
    tables.write_text(generate.tables_source([data], text))
    (workdir / generate.AMI_NAME).write_text(generate.ami_file([data], text))
    runs = {"": (build_library(ROOT / "ibis" / generate.TABLES_NAME, workdir / "shipped"),
                 parse_ami(ROOT / "ibis" / generate.AMI_NAME)),
            "fresh_": (build_library(tables, workdir), parse_ami(workdir / generate.AMI_NAME))}
    figures = {}
    for prefix, (library, config) in runs.items():
        found = corner_figures(library, config, corner_name, data["impulse"], data["pulse"], data["dt"],
                               data["sample_time_s"], data["codes"])
        figures.update({name.replace("ami_", f"ami_{prefix}", 1): value for name, value in found.items()})
    return figures
