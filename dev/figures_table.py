"""Writes doc/figures.rst (every figure each bench printed at each corner in one sign-off run, with the rows that
hold it), the datasheet's generated tables and the README's results, from the run's bench logs (build/signoff/
tx_slice/spec/<bench>/<corner>/command.log) and the limits; --figures reads the run back from a doc/figures.rst
that the same script wrote and rewrites the datasheet's tables and the README's (not figures.rst itself);
--results-only rewrites the README's table alone."""
import argparse
import math
import re
import textwrap
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "slow_lowr", "fast"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
COST = re.compile(r"^(\w+) bench: (\d+) s wall, (\d+) CPU-s")


class TableError(Exception):
    pass


# The datasheet's generated tables: (corners, [(label, cell)]). A cell names figures as {bench.figure}; {x?} reads
# 'not run' where the bench printed no such figure at that corner; any other missing figure fails.
ALL = CORNERS
SLOW = ["slow", "slow_lowr"]
CODES_LONG = "{model.code_long_pre} / {model.code_long_main} / {model.code_long_post1} / {model.code_long_post2}"
CODES_SHORT = "{model.code_short_pre} / {model.code_short_main} / {model.code_short_post1} / {model.code_short_post2}"
TABLES = {
    "summary": (ALL, [
        ("far-end eye, long channel, both aggressors at the lane bench's one launch alignment (their bit 0 at "
         "their pads at 0.2 ns), not the worst, transistors: height mV, width UI; errors / bits",
         "{lane.eye_height_mv}, {lane.eye_width_ui}; {lane.bit_errors} / {lane.bits_compared}"),
        ("the same channel with both aggressors at their worst alignment: the long PRBS15 eye (model) at the "
         "sampling instant, height mV, width UI", "{model.eye_height_long_mv}, {model.eye_width_long_ui}"),
        ("statistical eye at 1e-12 (model estimate, 1 mV and 0.5 ps rms): long height mV, timing margin UI",
         "{model.eye_height_long_1e12_mv}, {model.timing_margin_long_ui}"),
        ("the same, short channel: height mV, timing margin UI",
         "{model.eye_height_short_1e12_mv}, {model.timing_margin_short_ui}"),
        ("launch swing, mVppd; largest de-emphasis, dB", "{driver.launch_swing_mvppd}; {driver.deemphasis_max_db}"),
        ("worst UI error after trim, ps; trim range, +- ps", "{trim.ui_error_trimmed_ps}; {trim.range_ps}"),
        ("termination error after calibration, %; \\|S22\\| at 10 GHz, dB",
         "{term.resistance_error_pct}; {term.s22_db_10ghz}"),
        ("training words, the whole sequence on the worse channel (row <= 20,000)", "{model.training_words_total}"),
        ("energy, pJ/bit (lane, mission)", "{lane.energy_pj_per_bit}"),
    ]),
    "modes": (["tt"], [
        ("operating point with rst_n low, no .ic, no rshunt (1: solved); supply, DACs on, mA", "{slice_modes.op_solved}; "
         "{slice_modes.reset_supply_ma}"),
        ("mission: errors / bits at the pads; supply, mA; pads' common mode, V", "{slice_modes.mission_errors} / "
         "{slice_modes.mission_bits}; {slice_modes.mission_supply_ma}; {slice_modes.mission_cm_v}"),
        ("latency, clk_word rise to the start of bit 0 at the pads, UI; first clk_word rise after rst_n, ps",
         "{slice_modes.latency_ui}; {slice_modes.first_clk_word_ps}"),
        ("idle: largest \\|padp - padn\\|, mV; common mode, V (shift from mission, mV); supply, mA",
         "{slice_modes.idle_vdiff_mv}; {slice_modes.idle_cm_v} ({slice_modes.idle_cm_shift_mv}); "
         "{slice_modes.idle_supply_ma}"),
        ("idle to data: idle_n rise to the first of a run of right bits at 80% level, ps; errors / bits after",
         "{slice_modes.idle_wake_ps}; {slice_modes.wake_errors} / {slice_modes.wake_bits}"),
        ("power-down, phases running: supply, mA; pads, V", "{slice_modes.pd_supply_ma}; {slice_modes.pd_pad_v}"),
        ("power-down, phases stopped low (operating point): supply, uA", "{slice_modes.pd_stopped_supply_ua}"),
        ("the DACs' wake-up: dac_en rise to the pads' difference within 1%, ns", "{slice_modes.dac_wake_ns}"),
        ("supply by block, mA: muxes (mission less idle); tap tails and DAC bias (idle less power-down); serializer "
         "and clkpre on the running phases (power-down)", "{slice_modes.block_muxes_ma}; "
         "{slice_modes.block_taps_dacs_ma}; {slice_modes.block_serializer_clkpre_ma}"),
        ("bench CPU, s", "{slice_modes.cpu_s}"),
    ]),
    "driver": (ALL, [
        ("launch swing, main 6 mA, settled levels of 8-bit runs, mVppd (row >= 250 at slow corners, stretch at all)",
         "{driver.launch_swing_mvppd}"),
        ("the same, peak of the mid-bit samples (overshoot included), mVppd (no row)", "{driver.launch_swing_peak_mvppd}"),
        ("the same from a DC run, mVppd", "{driver.dc_launch_swing_mvppd}"),
        ("de-emphasis, side taps off, dB (row +-0.5 at slow corners; project row at tt and fast)",
         "{driver.deemphasis_off_db}"),
        ("largest de-emphasis (codes pre/main/post1/post2), dB (row >= 12 at slow corners)",
         "{driver.deemphasis_max_db} ({driver.dm_code_pre}/{driver.dm_code_main}/{driver.dm_code_post1}/"
         "{driver.dm_code_post2})"),
        ("mux swing at the output pairs, mV", "{driver.mux_swing_mv}"),
        ("mux 10-90% edge, ps", "{driver.mux_edge_ps}"),
        ("OFF-side current, main pair, %", "{driver.off_fraction_pct}"),
        ("worst window-boundary gap, ps", "{driver.boundary_worst_ps}"),
        ("data setup / hold margin at the muxes, ps", "{driver.data_setup_margin_ps} / {driver.data_hold_margin_ps}"),
        ("driver power (launch setting, far end included), mW", "{driver.driver_power_mw}"),
        ("launch swing, worst of the seeds, mVppd (seed) (row >= 250 at slow corners)",
         "{driver.launch_swing_worst_seed_mvppd} ({driver.launch_swing_worst_seed})"),
        ("launch swing over the seeds: mean less three sigma, mVppd (row >= 250 at slow corners); mean; sigma; seeds "
         "(row >= 20)", "{driver.launch_swing_3sigma_mvppd}; {driver.launch_swing_mean_mvppd}; "
         "{driver.launch_swing_sigma_mvppd}; {driver.swing_seeds}"),
        ("largest de-emphasis, worst of the seeds, dB (seed) (row >= 12 at slow corners)",
         "{driver.deemphasis_max_worst_seed_db} ({driver.deemphasis_max_worst_seed})"),
        ("de-emphasis side taps off, worst of the seeds, dB (seed)",
         "{driver.deemphasis_off_worst_seed_db} ({driver.deemphasis_off_worst_seed})"),
        ("bench CPU, s", "{driver.cpu_s}"),
    ]),
    "trim": (ALL, [
        ("worst \\|UI - 50 ps\\| after trim, every UI of both polarities, ps (row <= 1.5)", "{trim.ui_error_trimmed_ps}"),
        ("the same, UIs averaged over 1010 and 0101, ps (no row)", "{trim.ui_error_trimmed_polarity_average_ps}"),
        ("pulse-width distortion, worst, ps", "{trim.pulse_width_distortion_ps}"),
        ("worst \\|UI - 50 ps\\| before trim, every UI, ps (row >= 4)", "{trim.ui_error_untrimmed_ps}"),
        ("applied spacing error measured at the bench clocks, ps (row >= 4.9)", "{trim.clock_spacing_error_ps}"),
        ("trim range from code 64, worst seed, +- ps (row >= 10)", "{trim.range_ps}"),
        ("step max / min, ps (rows <= 0.5, >= 0)", "{trim.step_max_ps} / {trim.step_min_ps}"),
        ("the model's own residual after trim, ps", "{trim.model_ui_error_trimmed_ps}"),
        ("runs the logic flagged fail, of seeds x error sets (row 0)", "{trim.trim_fail_runs}"),
        ("words of the longest trim run; runs that did not converge", "{trim.words_max}; {trim.unconverged_runs}"),
        ("error sets; the comparator's decision noise / auto-zero's stored noise, mV rms (its .noise run)",
         "{trim.error_sets}; {trim.input_noise_mv_rms} / {trim.az_noise_offset_mv_rms}"),
        ("bench CPU, s", "{trim.cpu_s}"),
    ]),
    "sense": (ALL, [
        ("pad-referred offset, worst seed, after the worse 30 us hold, noiseless transient (the stored sample below "
         "not in it), mV (row <= 2)", "{sense.offset_mv}"),
        ("averaged pad difference through the output path and rcavg, per ps of D, mV/ps (row >= 0.75)",
         "{sense.sensitivity_mv_per_ps}"),
        ("the nominal calibration patterns' offset at the pads, ph2 / common / differential, ps (model bench)",
         "{model.pattern_offset_ps_ph2} / {model.pattern_offset_ps_common} / {model.pattern_offset_ps_differential}"),
        ("a decision's noise, pad-referred, mV rms; of it the averager's / the preamp's; the preamp's sample stored at "
         "auto-zero's end (an offset), mV rms (the .noise run, nominal devices)",
         "{sense.input_noise_mv_rms}; {sense.input_noise_averager_mv_rms} / {sense.input_noise_preamp_mv_rms}; "
         "{sense.az_noise_offset_mv_rms}"),
        ("bench CPU, s", "{sense.cpu_s}"),
    ]),
    "term": (ALL, [
        ("code on the pads, nominal devices (rounded code of 50 ohm)", "{term.code_nominal}"),
        ("pad resistance at it, nominal devices, ohm", "{term.r_pad_nominal_ohm}"),
        ("worst abs(R - 50 ohm) / 50 ohm, either pad, seeds 1-5, external resistor at +-1%, comparator offset +-2 mV, "
         "% (row <= 5)", "{term.resistance_error_pct}"),
        ("calibration comparator's wrong decisions at the code +-3, nominal and 5 seeds (row 0)",
         "{term.comparator_decisions_wrong}"),
        ("S22 of pad and termination at 5 / 10 GHz, magnitude, dB", "{term.s22_db_5ghz} / {term.s22_db_10ghz}"),
        ("the same with an ideal resistor of the pad's DC value, dB", "{term.s22_ideal_db_5ghz} / {term.s22_ideal_db_10ghz}"),
        ("the legs' capacitance at 10 GHz, fF a pad", "{term.legs_c_ff_10ghz}"),
        ("calibration, words", "{term.words_max}"),
        ("bench CPU, s", "{term.cpu_s}"),
    ]),
    "wire2x": (SLOW, [
        ("trained codes pre / main / post1 / post2", "{wire2x.code_pre} / {wire2x.code_main} / {wire2x.code_post1} / "
         "{wire2x.code_post2}"),
        ("model eye, long channel, both aggressors, mV (stretch >= 30)", "{wire2x.eye_height_mv}"),
        ("model eye width, UI; timing margin at 1e-12, UI", "{wire2x.eye_width_ui}; {wire2x.timing_margin_ui}"),
        ("trimmed UI error, ps (stretch <= 1.5)", "{wire2x.ui_error_trimmed_ps?}"),
        ("trim range / largest step, ps", "{wire2x.range_ps?} / {wire2x.step_max_ps?}"),
        ("bench CPU, s", "{wire2x.cpu_s}"),
    ]),
    "lane": (ALL, [
        ("tap codes pre / main / post1 / post2 (the logic on the model)",
         "{lane.code_pre} / {lane.code_main} / {lane.code_post1} / {lane.code_post2}"),
        ("trim codes ph0..ph3 (the logic on the model)",
         "{lane.trim_code_ph0} / {lane.trim_code_ph1} / {lane.trim_code_ph2} / {lane.trim_code_ph3}"),
        ("bit errors / bits compared (bits simulated)", "{lane.bit_errors} / {lane.bits_compared} ({lane.bits_simulated})"),
        ("eye height, both aggressors at the bench's one launch alignment, not the worst, mV (row >= 30 at slow "
         "corners)", "{lane.eye_height_mv}"),
        ("eye width, the same alignment, UI (row >= 0.5 at slow corners)", "{lane.eye_width_ui}"),
        ("the model's long PRBS15 eye with both aggressors at their worst alignment (model bench), mV; width, UI",
         "{model.eye_height_long_mv}; {model.eye_width_long_ui}"),
        ("model eye on the same bits, mV; agreement, % (row <= 20)",
         "{lane.model_eye_height_mv}; {lane.model_agreement_pct}"),
        ("model eye width on the same bits, UI; at an estimated 1e-12 (1 mV, 0.5 ps rms), UI",
         "{lane.model_eye_width_ui}; {lane.model_eye_width_1e12_ui}"),
        ("energy, pJ/bit (row <= 3.5 at tt; stretch 1.6)", "{lane.energy_pj_per_bit}"),
        ("latency found, UI; bit 0 at the pad, ns", "{lane.latency_ui}; {lane.pad_bit0_ns}"),
        ("bench CPU, s", "{lane.cpu_s}"),
    ]),
    "model": (ALL, [
        ("clkpre delay at code 64, ps; trim slope, ps a code", "{model.clkpre_delay_ps}; {model.trim_slope_ps_per_code}"),
        ("slot widths, ps", "{model.slot_width_ps_0} / {model.slot_width_ps_1} / {model.slot_width_ps_2} / "
         "{model.slot_width_ps_3}"),
        ("pad DC transresistance, ohm; compression at the pulse codes, %",
         "{model.pad_dc_ohm}; {model.compression_pct_at_pulse_codes}"),
        ("training words: trim (the worse 5 ps error set), short, long; total (row <= 20,000)",
         "{model.trim_words}, {model.train_words_short}, {model.train_words_long}; {model.training_words_total}"),
        ("trim words with no clock error; with each 5 ps error set (55/55/45/45, 55/45/55/45, 55/45/45/55)",
         "{model.trim_words_no_error}; {model.trim_words_errors_55_55_45_45} / {model.trim_words_errors_55_45_55_45}"
         " / {model.trim_words_errors_55_45_45_55}"),
        ("trained codes, short channel", CODES_SHORT),
        ("trained codes, long channel", CODES_LONG),
        ("peak-distortion best side codes, long: pre / post1 / post2",
         "{model.pd_code_long_pre} / {model.pd_code_long_post1} / {model.pd_code_long_post2}"),
        ("PRBS15 eye (32,767 bits) short / long, mV", "{model.eye_height_short_mv} / {model.eye_height_long_mv}"),
        ("long eye on the lane's window, mV", "{model.eye_height_long_lane_window_mv}"),
        ("statistical eye height at 1e-12, short / long, mV (row eye_height_long_1e12 >= 30 at slow corners)",
         "{model.eye_height_short_1e12_mv} / {model.eye_height_long_1e12_mv}"),
        ("the same at the best phase, short / long, mV",
         "{model.eye_height_short_1e12_best_phase_mv} / {model.eye_height_long_1e12_best_phase_mv}"),
        ("eye width at 1e-12, short / long, UI", "{model.eye_width_short_1e12_ui} / {model.eye_width_long_1e12_ui}"),
        ("timing margin round the instant, worst of 4,096 alignments, short / long, UI (stretch >= 0.3 on the worse)",
         "{model.timing_margin_short_ui} / {model.timing_margin_long_ui}"),
        ("the same at the height's worst alignment, short / long, UI",
         "{model.timing_margin_height_alignment_ui_short} / {model.timing_margin_height_alignment_ui_long}"),
        ("aggressors' joint worst launch offsets for height, long, UI", "{model.fext_joint_alignment_ui_1}, "
         "{model.fext_joint_alignment_ui_2}"),
        ("and for the margin, long, UI", "{model.timing_margin_alignment_ui_long_1}, "
         "{model.timing_margin_alignment_ui_long_2}"),
        ("the recovery's wander with the codes held, short / long, ps rms",
         "{model.cdr_wander_rms_ps_short} / {model.cdr_wander_rms_ps_long}"),
        ("with it added to the 0.5 ps rms: eye height at 1e-12, short / long, mV (no row)",
         "{model.eye_height_short_1e12_with_wander_mv} / {model.eye_height_long_1e12_with_wander_mv}"),
        ("and timing margin, short / long, UI (no row)",
         "{model.timing_margin_short_with_wander_ui} / {model.timing_margin_long_with_wander_ui}"),
        ("the linear pulses' PRBS15 eye less the full model's, short / long, mV",
         "{model.stateye_prbs_difference_short_mv} / {model.stateye_prbs_difference_long_mv}"),
        ("the tracking CDR's instant from the peak-distortion centre, short / long, UI",
         "{model.cdr_instant_from_pd_centre_ui_short} / {model.cdr_instant_from_pd_centre_ui_long}"),
        ("a static bang-bang lock at the trained codes from that instant, short / long, UI",
         "{model.cdr_static_lock_from_instant_ui_short} / {model.cdr_static_lock_from_instant_ui_long}"),
        ("dual Dirac width taken (the ui_error_trimmed row's bound), ps", "{model.stateye_dj_ps}"),
        ("the instant read after the settle's probes, from the mean over the words that held them, short / long, UI",
         "{model.cdr_lock_after_probes_ui_short} / {model.cdr_lock_after_probes_ui_long}"),
        ("balance case (slow_lowr): runs, misses; worst side code from its balance, LSB; words, most",
         "{model.balance_runs?}, {model.balance_misses?}; {model.balance_offset_worst_lsb?}; {model.balance_words_max?}"),
        ("long eye at 1e-12 over the balance case's runs, least / most, mV",
         "{model.eye_height_long_1e12_balance_runs_min_mv?} / {model.eye_height_long_1e12_balance_runs_max_mv?}"),
        ("flipped signs on the corner model (10, 20, 30%): settled, misses; words, most",
         "{model.flipped_settled?}, {model.flipped_misses?}; {model.flipped_words_max?}"),
        ("feedback stopped in pre's probe: codes back at the balanced ones after run falls (1: yes)",
         "{model.fail_hold_codes_balanced?}"),
        ("bench CPU, s", "{model.cpu_s}"),
    ]),
    "logic": (["tt"], [
        ("cases / failures / listed misses", "{logic.cases} / {logic.failures} / {logic.listed_misses}"),
        ("outputs unknown after reset (Icarus)", "{logic.reset_unknown_outputs}"),
        ("trim at the clamp: fail flag, trimmed UI error ps, first sweep code",
         "{logic.trim_clamp_case_fail}, {logic.trim_clamp_case_ui_error_ps}, {logic.trim_clamp_case_first_sweep_code1}"),
        ("trim stopped at its sweep cap: fail flag, trimmed UI error ps, sweeps",
         "{logic.trim_stop_case_fail}, {logic.trim_stop_case_ui_error_ps}, {logic.trim_stop_case_sweeps}"),
    ]),
    "flow": (["tt"], [
        ("route violations; cells", "{flow.route_violations}; {flow.cell_count}"),
        ("worst setup / hold slack at slow (WC), ns", "{flow.setup_slack_slow_ns} / {flow.hold_slack_slow_ns}"),
        ("worst setup / hold slack at fast (BC), ns", "{flow.setup_slack_fast_ns} / {flow.hold_slack_fast_ns}"),
        ("word at its pins after clk_word rises, min / max, ps", "{flow.word_arrival_min_ps} / {flow.word_arrival_max_ps}"),
        ("pins off their edge, of placed", "{flow.pins_off_edge} of {flow.pins_placed}"),
    ]),
}
BEGIN = re.compile(r"^\.\. table generated by dev/figures_table\.py \((\w+)\) from (.+?); not edited by hand$")
END = ".. end of generated table"
FIELD = re.compile(r"\{(\w+)\.(\w+)(\?)?\}")
FIGURES_RUN = re.compile(r"^Generated by dev/figures_table\.py from (.+?): every figure each bench printed")


def read_run(build):
    """{bench: {corner: {figure: text}}}, the CPU-s as figure cpu_s."""
    if not build.is_dir():
        raise TableError(f"no sign-off run at {build}")
    run = {}
    for bench_dir in sorted(p for p in build.iterdir() if p.is_dir()):
        for c in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
            figures, cpu = read_log(c / "command.log")
            if cpu is not None:
                figures["cpu_s"] = str(cpu)
            run.setdefault(bench_dir.name, {})[c.name] = figures
    if not run:
        raise TableError(f"no bench logs under {build}")
    return run


def cell(template, run, corner, name):
    def value(m):
        bench, figure, optional = m.groups()
        found = run.get(bench, {}).get(corner, {}).get(figure)
        if found is None:
            if optional:
                return "not run"
            raise TableError(f"table {name}: no {bench}.{figure} at {corner}")
        return found
    return FIELD.sub(value, template)


def generated_table(name, run):
    corners, rows = TABLES[name]
    out = [".. list-table::", "   :header-rows: 1", "", "   * - figure"] + [f"     - {c}" for c in corners]
    for label, template in rows:
        out.append(f"   * - {label}")
        out += [f"     - {cell(template, run, c, name)}" for c in corners]
    return out


def fill_datasheet(path, run, run_name):
    """Rewrites each generated table of the datasheet; every table of TABLES must appear once."""
    lines = path.read_text().splitlines()
    out, seen, i = [], [], 0
    while i < len(lines):
        m = BEGIN.match(lines[i])
        if not m:
            out.append(lines[i])
            i += 1
            continue
        name = m.group(1)
        if name not in TABLES or name in seen:
            raise TableError(f"{path}:{i + 1}: unknown or repeated generated table {name!r}")
        try:
            end = lines.index(END, i)
        except ValueError:
            raise TableError(f"{path}:{i + 1}: table {name} has no end line") from None
        out += [f".. table generated by dev/figures_table.py ({name}) from {run_name}; not edited by hand", ""]
        out += generated_table(name, run) + ["", END]
        seen.append(name)
        i = end + 1
    missing = [n for n in TABLES if n not in seen]
    if missing:
        raise TableError(f"{path}: no place for the generated tables {missing}")
    path.write_text("\n".join(out) + "\n")
    return seen


def read_log(path):
    """Figures ({name: text}) and CPU-s of one bench log, as signoff reads its 'name = value' lines."""
    if not path.is_file():
        raise TableError(f"no bench log at {path}")
    figures, cpu = {}, None
    for line in path.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                float(m.group(2))
            except ValueError:
                raise TableError(f"{path}: figure {m.group(1)} is not a number: {m.group(2)!r}") from None
            figures[m.group(1)] = m.group(2)
            continue
        c = COST.match(line.strip())
        if c:
            cpu = int(c.group(3))
    if not figures:
        raise TableError(f"{path}: no figures")
    return figures, cpu


def read_figures_rst(path):
    """{bench: {corner: {figure: text}}} back from a doc/figures.rst that write() made, and the run it names."""
    if not path.is_file():
        raise TableError(f"no figures file at {path}")
    lines = path.read_text().splitlines()
    found = [m.group(1) for m in map(FIGURES_RUN.match, lines) if m]
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} lines name the run, not one")
    run, bench, corners, figure, cells = {}, None, None, None, []

    def close_row():
        if figure is None:
            return
        if len(cells) != len(corners) + 1:
            raise TableError(f"{path}: {bench}.{figure} has {len(cells)} cells for {len(corners)} corners and rows")
        for c, text in zip(corners, cells):
            if text:
                run[bench][c]["cpu_s" if figure == "CPU-s" else figure] = text

    for n, line in enumerate(lines):
        if n + 1 < len(lines) and lines[n + 1] and set(lines[n + 1]) == {"-"} and re.fullmatch(r"\w+", line):
            close_row()
            bench, corners, figure, cells = line, None, None, []
        elif bench and line.startswith("   * - "):
            close_row()
            figure, cells = line[len("   * - "):], []
            if figure == "figure":
                figure, corners = None, []
        elif bench and line.startswith("     -"):
            text = line[len("     -"):].strip()
            if corners is not None and figure is None:
                if text != "rows":
                    corners.append(text)
                    run.setdefault(bench, {}).setdefault(text, {})
            else:
                cells.append(text)
    close_row()
    if not run:
        raise TableError(f"{path}: no bench tables")
    return run, found[0]


def read_rows(config):
    """{bench.figure: [row text]} from the configuration and the limits file it includes."""
    rows = {}
    files = [config]
    top = tomllib.loads(config.read_text())
    if "include" in top:
        files.append(ROOT / top["include"])
    for f in files:
        for spec in tomllib.loads(f.read_text()).get("spec", []):
            bound = []
            if "min" in spec:
                bound.append(f">= {spec['min']:g}")
            if "max" in spec:
                bound.append(f"<= {spec['max']:g}")
            where = ",".join(spec.get("corners", [])) or "all"
            tag = " (stretch)" if spec.get("stretch") else ""
            rows.setdefault(spec["figure"], []).append(f"{spec['name']} {' '.join(bound)} [{where}]{tag}")
    return rows


def bench_table(bench, logs, rows):
    corners = [c for c in CORNERS if c in logs] + sorted(c for c in logs if c not in CORNERS)
    names = []
    for c in corners:
        names += [n for n in logs[c][0] if n not in names]
    out = [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
           "   * - figure"] + [f"     - {c}" for c in corners] + ["     - rows"]
    for n in names:
        out.append(f"   * - {n}")
        out += [f"     - {logs[c][0].get(n, '')}" for c in corners]
        out.append(f"     - {'; '.join(rows.get(f'{bench}.{n}', []))}")
    out.append("   * - CPU-s")
    out += [f"     - {logs[c][1] if logs[c][1] is not None else ''}" for c in corners]
    out += ["     -", ""]
    return out


def write(build, run, config, out):
    if not build.is_dir():
        raise TableError(f"no sign-off run at {build}")
    rows = read_rows(config)
    text = ["Bench figures", "=============", "",
            f"Generated by dev/figures_table.py from {run}: every figure each bench printed, by corner, schematic",
            "(no block is drawn). The rows column names the limit rows that hold a figure, with their corners.", ""]
    benches = 0
    for bench_dir in sorted(p for p in build.iterdir() if p.is_dir()):
        logs = {c.name: read_log(c / "command.log") for c in sorted(bench_dir.iterdir()) if c.is_dir()}
        if logs:
            text += bench_table(bench_dir.name, logs, rows)
            benches += 1
    if benches == 0:
        raise TableError(f"no bench logs under {build}")
    out.write_text("\n".join(text))
    return benches


# ---- the README's results: one line a row, its worst corner and margin ------------------------------------------
MD_BEGIN = re.compile(r"^<!-- table generated by dev/figures_table\.py \(results\) from (.+?); not edited by hand -->$")
MD_END = "<!-- end of generated table -->"


# What a row's figure leaves out, beside its source in the README's results: {row name: note}. In a note
# {each:bench.figure} reads that figure at each of the row's corners in the row's unit ("51.78 mV at slow, 47.34 mV
# at slow_lowr"); {beyond:bench.figure} takes that figure as the rms of a zero-mean Gaussian offset and reads the
# largest share of slices beyond the row's upper bound over the row's corners ("about 20% of slices beyond +-2 mV
# at slow_lowr (1.553 mV rms)"). A note whose figure the run lacks fails.
LANE_ALIGNMENT = ("both aggressors at the lane bench's one launch alignment (their bit 0 at their pads at 0.2 ns), "
                  "not the worst")
LANE_EYE_NOTE = LANE_ALIGNMENT + "; at their worst the long PRBS15 eye (model) reads {each:model.eye_height_long_mv}"
ROW_NOTES = {
    "eye_height_long": LANE_EYE_NOTE,
    "eye_height_long_every_corner": LANE_EYE_NOTE,
    "eye_width_long": LANE_ALIGNMENT + "; at their worst alignment for height the long PRBS15 eye's width (model) "
                      "reads {each:model.eye_width_long_ui}",
    "sense_offset": "the noiseless transient: the auto-zero's stored noise alone puts "
                    "{beyond:sense.az_noise_offset_mv_rms}; pending sense_az_noise",
}
NOTE_FIELD = re.compile(r"\{(each|beyond):(\w+)\.(\w+)\}")


def share_beyond(bound, rms):
    """The share of a zero-mean Gaussian of this rms whose magnitude exceeds bound (both tails)."""
    if not rms > 0:
        raise TableError(f"an rms of {rms!r} has no Gaussian share")
    return math.erfc(bound / (rms * math.sqrt(2)))


def row_note(row, corners, run, name):
    """The row's note from ROW_NOTES with its fields read at the row's corners, or '' for a row with none."""
    template = ROW_NOTES.get(row["name"])
    if template is None:
        return ""
    if not corners:
        raise TableError(f"table {name}: row {row['name']}'s note needs corners")
    unit = row.get("unit", "")

    def value(m):
        kind, bench, figure = m.groups()
        values = {}
        for c in corners:
            text = run.get(bench, {}).get(c, {}).get(figure)
            if text is None:
                raise TableError(f"table {name}: no {bench}.{figure} at {c} for row {row['name']}'s note")
            values[c] = float(text)
        if kind == "each":
            return ", ".join(f"{values[c]:.4g} {unit} at {c}" for c in corners)
        if "max" not in row:
            raise TableError(f"table {name}: row {row['name']} has no upper bound for a share beyond it")
        shares = {c: share_beyond(row["max"], values[c]) for c in corners}
        c = max(corners, key=lambda k: (shares[k], -corners.index(k)))
        return (f"about {shares[c]:.0%} of slices beyond +-{row['max']:g} {unit} at {c} "
                f"({values[c]:.4g} {unit} rms)")
    note = NOTE_FIELD.sub(value, template)
    if "{" in note or "}" in note:
        raise TableError(f"table {name}: row {row['name']}'s note has a field it cannot read: {note!r}")
    return note


def spec_rows(config):
    """Every [[spec]] row of the configuration and the limits file it includes, locked rows first, each as
    (row, locked)."""
    top = tomllib.loads(config.read_text())
    files = ([(ROOT / top["include"], True)] if "include" in top else []) + [(config, "include" not in top)]
    return [(spec, locked) for f, locked in files for spec in tomllib.loads(f.read_text()).get("spec", [])]


def worst(row, values):
    """(corner, value, margin) of the corner nearest its bound (a negative margin misses); values {corner: float}."""
    def margin(v):
        found = []
        if "min" in row:
            found.append(v - row["min"])
        if "max" in row:
            found.append(row["max"] - v)
        return min(found)
    corner = min(values, key=lambda c: (margin(values[c]), CORNERS.index(c) if c in CORNERS else 99))
    return corner, values[corner], margin(values[corner])


class NotBuilt(Exception):
    """A row whose figure the run lacks because what makes it is not built: listed in pending, or a stretch row
    whose bench never ran."""


def judge(row, run, config, pending_keys, name):
    """(corners, worst corner, value, margin, status) of one row in the run; a missing figure fails, but for a
    row not built (NotBuilt)."""
    bench, figure = row["figure"].split(".", 1)
    at = run.get(bench, {})
    corners = row.get("corners") or [c for c in CORNERS if c in at] or sorted(at)
    listed = f"{config.stem}:spec:{row['name']}" in pending_keys
    if not corners or not any(figure in at.get(c, {}) for c in corners):
        if listed or (row.get("stretch") and not at):
            raise NotBuilt(row["name"])
    values = {}
    for c in corners:
        text = at.get(c, {}).get(figure)
        if text is None:
            raise TableError(f"table {name}: no {row['figure']} at {c} for row {row['name']}")
        values[c] = float(text)
    corner, value, margin = worst(row, values)
    status = "met" if margin >= 0 else "missed"
    if row.get("stretch"):
        status += " (stretch)"
    if f"{config.stem}:spec:{row['name']}" in pending_keys:
        status += ", pending"
    return (corners if len(at) > 1 else None), corner, value, margin, status


def results_table(run, config, pending_keys, name):
    """The README's results: a line for each locked row (the specification's limits), then one sentence on the
    configuration's own rows; a configuration with no include has every row in the table."""
    out = ["| row | figure | limit | corners | worst: value (corner) | margin | status | source |",
           "|---|---|---|---|---|---|---|---|"]
    own = []
    for row, locked in spec_rows(config):
        try:
            corners, corner, value, margin, status = judge(row, run, config, pending_keys, name)
        except NotBuilt:
            where = ", ".join(row["corners"]) if row.get("corners") else "all"
            bound = " and ".join(([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else []))
            out.append(f"| {row['name']} | {row['figure']} | {bound} {row.get('unit', '')} | {where} | not built | - | "
                       f"not built{' (stretch)' if row.get('stretch') else ', pending'} | - |")
            continue
        if not locked:
            own.append((row["name"], status, value, corner if corners else None))
            continue
        bound = " and ".join(([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else []))
        where = ", ".join(corners) if corners else "once"
        source = row.get("about", "").split(":")[0]
        if len(source) > 60:
            source = source.split(",")[0]
        note = row_note(row, corners, run, name)
        source += f"; {note}" if note else ""
        value_text = f"{value:g}" + ("" if corners is None else f" ({corner})")
        margin_text = f"{margin:+,.0f}" if abs(margin) >= 1000 else f"{margin:+.4g}"
        out.append(f"| {row['name']} | {row['figure']} | {bound} {row.get('unit', '')} | {where} | {value_text} "
                   f"| {margin_text} | {status} | {source} |")
    if own:
        met = [n for n, status, _, _ in own if status.startswith("met")]
        missed = [f"{n} ({v:g}{f' at {c}' if c else ''}, {status})" for n, status, v, c in own if not status.startswith("met")]
        where = config.resolve().relative_to(ROOT) if config.resolve().is_relative_to(ROOT) else config.name
        sentence = (f"The project's own rows ({where}), {len(met)} of {len(own)} met: {', '.join(met) or 'none'}"
                    + (f"; missed: {', '.join(missed)}." if missed else "."))
        # wrapped as the README's prose is (markdown joins the lines)
        out += [""] + textwrap.wrap(sentence, 115, break_on_hyphens=False, break_long_words=False) + [
                "Their figures by corner: doc/datasheet.rst and doc/figures.rst."]
    return out


def fill_readme(path, run, run_name, config, pending):
    lines = path.read_text().splitlines()
    starts = [i for i, l in enumerate(lines) if MD_BEGIN.match(l)]
    if len(starts) != 1:
        raise TableError(f"{path}: {len(starts)} places for the results table, not one")
    i = starts[0]
    try:
        end = lines.index(MD_END, i)
    except ValueError:
        raise TableError(f"{path}:{i + 1}: the results table has no end line") from None
    keys = {l.split("  ")[0] for l in pending.read_text().splitlines() if l.strip()}
    table = results_table(run, config, keys, "results")
    lines[i:end + 1] = ([f"<!-- table generated by dev/figures_table.py (results) from {run_name}; not edited by hand -->", ""]
                        + table + ["", MD_END])
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/signoff/tx_slice/spec")
    parser.add_argument("--run", help="the run, e.g. 'the clean-clone CI run of abc1234' (with --build)")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/tx_slice.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/figures.rst")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--results-only", action="store_true", help="rewrite the README's results table alone")
    parser.add_argument("--figures", type=Path, help="read the run from this figures.rst (the datasheet's and "
                        "README's tables, or with --results-only the README's alone)")
    args = parser.parse_args()
    if not args.figures and not args.run:
        parser.error("--run names the run of the bench logs")
    try:
        if args.results_only or args.figures:
            run, run_name = read_figures_rst(args.figures) if args.figures else (read_run(args.build), args.run)
            tables = [] if args.results_only else fill_datasheet(args.datasheet, run, run_name)
            fill_readme(args.readme, run, run_name, args.config, args.pending)
            print(f"{args.readme}: results from {run_name}"
                  + (f"; {args.datasheet}: tables {', '.join(tables)}" if tables else ""))
            return
        n = write(args.build, args.run, args.config, args.out)
        run = read_run(args.build)
        tables = fill_datasheet(args.datasheet, run, args.run)
        fill_readme(args.readme, run, args.run, args.config, args.pending)
    except TableError as err:
        sys.exit(f"figures_table: {err}")
    print(f"{args.out}: {n} benches; {args.datasheet}: tables {', '.join(tables)}; {args.readme}: results")


if __name__ == "__main__":
    main()
