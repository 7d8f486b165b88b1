# Drytwin build and test targets

NGSPICE      ?= ngspice
IVERILOG     ?= iverilog
VVP          ?= vvp
YOSYS        ?= yosys
NGSPICE_SRC  ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)

RTL_SV       := rtl/drytwin_ctrl.sv rtl/drytwin_sar.sv rtl/drytwin_lfsr.sv
COSIM_TOP    := rtl/drytwin_ctrl_cosim.v
COSIM_DIR    := build/cosim
COSIM_LIB    := $(COSIM_DIR)/drytwin_ctrl_cosim.so
RTL_TEST_DIR := build/rtl-test

# Python packages of requirements.txt in a venv of our own; every recipe below
# finds its python3, pytest and signoff's post scripts there
VENV         := build/venv
VENV_READY   := $(VENV)/installed
export PATH  := $(abspath $(VENV))/bin:$(PATH)

.PHONY: venv cosim layout extracted layout-picture cosim-test rtl-test rtl-synth logic-bench sim test settings-check converter-long

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM_LIB)

# Drawn core: GDS of the comparator, sampler, phase drivers and core under build/layout
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/drytwin_core.py

# The core as the benches of the top simulate it: Magic's extraction through
# signoff, with the parallel fingers of each device merged back into one.
extracted: layout | $(VENV_READY)
	signoff extract signoff/core.toml drytwin_core --out build/extracted/run
	python3 layout/merge_fingers.py build/extracted/drytwin_core.spice build/extracted/drytwin_core_merged.spice

# the core's picture in doc/, from a fresh run of the script
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/drytwin_core.gds doc/layout_core.png

# The stock verilator_shim.cpp tests output bits with (1 << i), an int shift,
# so bits 31 and up of our 58-bit output vector read the wrong bits. vlnggen
# looks for the shim in ./src before its own, so we give it a copy with 64-bit
# shifts there.
$(COSIM_LIB): $(COSIM_TOP) $(RTL_SV)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/src
	cp -r $(NGSPICE_SRC)/ngspice $(NGSPICE_SRC)/verilator_main.cpp $(COSIM_DIR)/src/
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SRC)/verilator_shim.cpp > $(COSIM_DIR)/src/verilator_shim.cpp
	! grep -q '(1 << ' $(COSIM_DIR)/src/verilator_shim.cpp
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen $(abspath $(COSIM_TOP) $(RTL_SV)) </dev/null > vlnggen.log 2>&1
	@test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

cosim-test: $(COSIM_LIB)
	$(NGSPICE) -b tests/cosim/drytwin_ctrl_cosim.sp > $(COSIM_DIR)/drytwin_ctrl_cosim.log 2>&1
	grep -E '^(frames|codes|code_errors|first_code_ns) =' $(COSIM_DIR)/drytwin_ctrl_cosim.log
	grep -q '^code_errors = 0$$' $(COSIM_DIR)/drytwin_ctrl_cosim.log
	! grep -q '^codes = 0$$' $(COSIM_DIR)/drytwin_ctrl_cosim.log

rtl-test:
	mkdir -p $(RTL_TEST_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(RTL_TEST_DIR)/drytwin_ctrl_tb.vvp tests/rtl/drytwin_ctrl_tb.sv $(RTL_SV)
	$(VVP) -N $(RTL_TEST_DIR)/drytwin_ctrl_tb.vvp > $(RTL_TEST_DIR)/drytwin_ctrl_tb.log; \
	    status=$$?; cat $(RTL_TEST_DIR)/drytwin_ctrl_tb.log; exit $$status
	tail -n 1 $(RTL_TEST_DIR)/drytwin_ctrl_tb.log | grep -q '^[0-9]* passed, 0 failed$$'

# The sign-off's logic bench: prints the testbench's counts and fails only
# when the testbench did not run to its closing line, so that a failing check
# shows as a figure.
logic-bench:
	mkdir -p build/logic-bench
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o build/logic-bench/drytwin_ctrl_tb.vvp tests/rtl/drytwin_ctrl_tb.sv $(RTL_SV)
	$(VVP) -N build/logic-bench/drytwin_ctrl_tb.vvp > build/logic-bench/drytwin_ctrl_tb.log || true
	grep -E '^(failures|reset_unknown_outputs) = [0-9]+$$' build/logic-bench/drytwin_ctrl_tb.log
	tail -n 1 build/logic-bench/drytwin_ctrl_tb.log | grep -E '^[0-9]+ passed, [0-9]+ failed$$'

sim: $(COSIM_LIB) extracted | $(VENV_READY)
	signoff sim signoff/drytwin.toml converter --corner typical
	python3 -m model.plots spectrum build/signoff/drytwin.sim.converter/spec/converter/typical doc/spectrum_typical.png

test: $(COSIM_LIB) extracted | $(VENV_READY)
	python3 -m pytest -q tests
	$(MAKE) rtl-test cosim-test
	signoff run signoff/drytwin.toml
	signoff run signoff/core.toml

rtl-synth:
	$(YOSYS) -q -p "read_slang $(RTL_SV); hierarchy -check -top drytwin_ctrl; synth; check -assert"

# Wake bench on fixed-seed mismatch samples, kept out of CI. The record is
# written whatever the run gives, and the target then exits with signoff's status.
# signoff also runs the nominal netlist here, because the wake rows have no
# samples of their own, so the samples and the nominal run share WAKE_CORES.
WAKE_SAMPLES := 4
WAKE_CORES   := 4
WAKE_OUT     := build/wake-mismatch
WAKE_COMMAND := signoff sim signoff/drytwin.toml wake --corner typical --samples $(WAKE_SAMPLES) -j $(WAKE_CORES) --out $(WAKE_OUT)
WAKE_RECORD  := doc/wake_mismatch.md

.PHONY: wake-mismatch
wake-mismatch: | $(COSIM_LIB)
	@rm -rf $(WAKE_OUT) $(WAKE_OUT).time; mkdir -p $(dir $(WAKE_RECORD)); \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	/usr/bin/time -f '%U %e' -o $(WAKE_OUT).time $(WAKE_COMMAND) > $(WAKE_OUT).log 2>&1; status=$$?; \
	times=$$(tail -n 1 $(WAKE_OUT).time 2>/dev/null); cpu=$${times% *}; wall=$${times#* }; \
	cpu=$${cpu:-unknown}; wall=$${wall:-unknown}; \
	figure() { value=$$(sed -n "s/^$$1 = //p" "$$run/post.log" 2>/dev/null | tail -n 1); echo "$${value:-none}"; }; \
	{ \
	    echo "Generated by \`make wake-mismatch\`, which ran \`$(WAKE_COMMAND)\`."; \
	    echo; \
	    echo "# Wake bench on mismatch samples"; \
	    echo; \
	    echo "The wake bench (benches/wake.sp) converts a DC input, puts the converter to sleep twice and"; \
	    echo "compares each channel's first code after each wake with its last code before the sleep."; \
	    echo "Both codes of a pair must have the same pn. The bench makes each channel reuse pn 1 at"; \
	    echo "the first wake and pn 0 at the second, so any channel offset left by mismatch is seen in"; \
	    echo "both pn orders. wake_code_error allows 4 LSB and wake_first_code 200 ns."; \
	    echo; \
	    echo "This run covered $(WAKE_SAMPLES) mismatch samples at the typical corner and the nominal netlist"; \
	    echo "(run typical). It started at $$started, used $$cpu CPU seconds in $$wall s of wall time on at most"; \
	    echo "$(WAKE_CORES) cores, and signoff exited with status $$status. Every figure below is from the post"; \
	    echo "script of its run (post.log), and none means that the run printed none."; \
	    echo; \
	    ls -d $(WAKE_OUT)/spec/wake/*/ > /dev/null 2>&1 || { echo "signoff wrote no run folder."; echo; }; \
	    echo "## Codes at each wake"; \
	    echo; \
	    echo "The error is the code after the wake less the code before the sleep."; \
	    echo; \
	    echo "| Run | Wake | Channel | Code before | pn before | Code after | pn after | Error (LSB) | First code (ns) |"; \
	    echo "|---|---|---|---|---|---|---|---|---|"; \
	    for run in $(WAKE_OUT)/spec/wake/*/; do \
	        [ -d "$$run" ] || continue; \
	        name=$$(basename "$$run"); wakes=$$(figure wakes); \
	        case "$$wakes" in [1-9]) ;; *) echo "| $$name | none | | | | | | | |"; continue;; esac; \
	        for wake in $$(seq 1 $$wakes); do \
	            for channel in a b; do \
	                prefix=wake$${wake}_$${channel}_; \
	                echo "| $$name | $$wake | $$(echo $$channel | tr ab AB) | $$(figure $${prefix}code_before) | $$(figure $${prefix}pn_before)" \
	                     "| $$(figure $${prefix}code_after) | $$(figure $${prefix}pn_after) | $$(figure $${prefix}error_lsb)" \
	                     "| $$(figure $${prefix}delay_ns) |"; \
	            done; \
	        done; \
	    done; \
	    echo; \
	    echo "## Figures of each run"; \
	    echo; \
	    echo "| Run | first_code_ns | code_error_lsb | pn_match | leads_a | leads_b | reused_pn0 | reused_pn1 | asleep_ns |"; \
	    echo "|---|---|---|---|---|---|---|---|---|"; \
	    for run in $(WAKE_OUT)/spec/wake/*/; do \
	        [ -d "$$run" ] || continue; \
	        echo "| $$(basename "$$run") | $$(figure first_code_ns) | $$(figure code_error_lsb) | $$(figure pn_match)" \
	             "| $$(figure leads_a) | $$(figure leads_b) | $$(figure reused_pn0) | $$(figure reused_pn1) | $$(figure asleep_ns) |"; \
	    done; \
	    echo; \
	    echo "## Output of signoff"; \
	    echo; \
	    echo '```'; \
	    tail -n 40 $(WAKE_OUT).log; \
	    echo '```'; \
	} > $(WAKE_RECORD); \
	cat $(WAKE_RECORD); \
	exit $$status

# Integration settings, checked on the converter's CI record at typical: the
# bench as it stands against reltol 1e-4 with gear on the first cut's separate
# plates, run in a copy of the project. The reference takes about two CPU hours
# and is rerun only when the circuits or the bench change. Not part of CI.
CHECK_DIR     := build/settings-check
CHECK_COPY    := $(CHECK_DIR)/reference-tree
CHECK_RECORD  := doc/settings_check.md
CHECK_SOURCES := $(COSIM_LIB) $(wildcard spice/*.spice) benches/converter.sp benches/converter_harness.spice
CHOSEN_RUN    := $(CHECK_DIR)/chosen/spec/converter/typical
REFERENCE_RUN := $(CHECK_DIR)/reference/spec/converter/typical

$(REFERENCE_RUN)/converter_capture.txt: $(CHECK_SOURCES) tests/cases/dac_separate_plates.spice
	rm -rf $(CHECK_COPY) $(CHECK_DIR)/reference
	mkdir -p $(CHECK_COPY)/build
	git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t $(CHECK_COPY)
	cp -r $(COSIM_DIR) $(CHECK_COPY)/build/
	sed -Ei 's/drytwin_dac_plates plates=([0-9]+)/drytwin_dac_separate_\1/' $(CHECK_COPY)/spice/drytwin_dac.spice
	cat tests/cases/dac_separate_plates.spice >> $(CHECK_COPY)/spice/drytwin_dac.spice
	sed -i -e 's/^options = .*/options = "reltol=1e-4 method=gear"/' -e '1i patience = 6' $(CHECK_COPY)/signoff/drytwin.toml
	! grep -q 'drytwin_dac_plates plates' $(CHECK_COPY)/spice/drytwin_dac.spice
	grep -q '^options = "reltol=1e-4 method=gear"$$' $(CHECK_COPY)/signoff/drytwin.toml
	cd $(CHECK_COPY) && /usr/bin/time -f %U -o ../reference.cpu signoff sim signoff/drytwin.toml converter \
	    --corner typical --out $(abspath $(CHECK_DIR))/reference > ../reference.log 2>&1 || true
	test -s $@

$(CHOSEN_RUN)/converter_capture.txt: $(CHECK_SOURCES) signoff/drytwin.toml
	rm -rf $(CHECK_DIR)/chosen
	mkdir -p $(CHECK_DIR)
	/usr/bin/time -f %U -o $(CHECK_DIR)/chosen.cpu signoff sim signoff/drytwin.toml converter --corner typical \
	    --out $(abspath $(CHECK_DIR))/chosen > $(CHECK_DIR)/chosen.log 2>&1 || true
	test -s $@

settings-check: $(CHOSEN_RUN)/converter_capture.txt $(REFERENCE_RUN)/converter_capture.txt
	python3 -m model.settings_check $(CHOSEN_RUN) $(REFERENCE_RUN) > $(CHECK_DIR)/table.md
	{ \
	    echo "Generated by \`make settings-check\` on $$(date -u '+%Y-%m-%d %H:%M UTC')."; \
	    echo; \
	    echo "# Integration settings check"; \
	    echo; \
	    echo "The converter bench at typical (64 codes), run with the project's settings"; \
	    echo "($$(sed -n 's/^options = //p' signoff/drytwin.toml)) and with reltol 1e-4 and gear on the first"; \
	    echo "cut's separate DAC plates. Both are transistor runs of the schematic. CPU time:"; \
	    echo "$$(tail -n 1 $(CHECK_DIR)/chosen.cpu) s for the project's settings and $$(tail -n 1 $(CHECK_DIR)/reference.cpu) s for the reference."; \
	    echo; \
	    cat $(CHECK_DIR)/table.md; \
	} > $(CHECK_RECORD)
	cat $(CHECK_RECORD)

# The converter's 128-code record at typical, recorded whatever it gives.
LONG_DIR    := build/converter-long
LONG_RECORD := doc/converter_long.md

converter-long: $(COSIM_LIB)
	@rm -rf $(LONG_DIR); mkdir -p $(LONG_DIR); \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	/usr/bin/time -f %U -o $(LONG_DIR).cpu signoff sim signoff/drytwin.toml converter_long --corner typical \
	    --out $(LONG_DIR) > $(LONG_DIR).log 2>&1; status=$$?; \
	{ \
	    echo "Generated by \`make converter-long\`, which ran \`signoff sim signoff/drytwin.toml converter_long --corner typical\`."; \
	    echo; \
	    echo "# Long converter record"; \
	    echo; \
	    echo "128 codes of a 9.21875 MHz tone at 1.4 Vpp, 20 MS/s, typical corner, transistors (schematic)."; \
	    echo "The run started at $$started, used $$(cat $(LONG_DIR).cpu 2>/dev/null || echo an unknown number of) CPU seconds, and signoff exited with status $$status."; \
	    echo; \
	    echo '```'; \
	    grep -h '^[a-z0-9_]* = ' $(LONG_DIR)/spec/converter_long/typical/post.log 2>/dev/null; \
	    tail -n 5 $(LONG_DIR).log; \
	    echo '```'; \
	} > $(LONG_RECORD); \
	cat $(LONG_RECORD); \
	exit $$status

# Overstress of every sampler device at the fast corner, kept out of CI and
# read by no row. The post script finds the samplers' devices by their
# subcircuit, so the run takes the schematic; the extracted core is flat. The
# record is written whatever the run gives, and the target then fails when
# signoff failed or the bench printed no figure.
STRESS_OUT     := build/runs/stress-fast
STRESS_COMMAND := signoff sim signoff/drytwin.toml overstress --corner fast --schematic -j 1 --out $(STRESS_OUT)
STRESS_RECORD  := doc/overstress.md

.PHONY: overstress
overstress:
	@rm -rf $(STRESS_OUT) $(STRESS_OUT).time; mkdir -p $(dir $(STRESS_OUT)) $(dir $(STRESS_RECORD)); \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	/usr/bin/time -f '%U %e' -o $(STRESS_OUT).time $(STRESS_COMMAND) > $(STRESS_OUT).log 2>&1; status=$$?; \
	times=$$(tail -n 1 $(STRESS_OUT).time 2>/dev/null); cpu=$${times% *}; wall=$${times#* }; \
	run=$$(ls -d $(STRESS_OUT)/spec/overstress/*/ 2>/dev/null | head -n 1); \
	{ \
	    echo "Generated by \`make overstress\`, which ran \`$(STRESS_COMMAND)\`."; \
	    echo; \
	    echo "# Sampler overstress"; \
	    echo; \
	    echo "No device of a sampler (drytwin_boot) may see more than vdda + 0.1 V from gate to source,"; \
	    echo "gate to drain or drain to source at any time, at 1.32 V and 85 C. Gate to bulk may exceed"; \
	    echo "that only while the channel is inverted, as in every constant-Vgs switch with its bulk at vss."; \
	    echo "We count an NMOS channel as inverted while its gate is more than 0.5 V above the lower of"; \
	    echo "source and drain, and a PMOS channel while its gate is more than 0.5 V below the higher of"; \
	    echo "the two. The kit's threshold at the fast corner stays under 0.5 V for every source level of"; \
	    echo "the input range, so a channel near its threshold counts as not inverted."; \
	    echo; \
	    echo "The overstress bench (benches/overstress.sp) runs the top at the fast corner with the logic"; \
	    echo "stand-ins of the skew bench. Both samplers track and hold each end of the input range (each"; \
	    echo "input 0.2 or 1.0 V) with pn 0 and pn 1, and every held value meets the other end of the range"; \
	    echo "at the input. The post script (model/overstress.py) finds every MOS device inside each"; \
	    echo "drytwin_boot instance of the run's netlist and takes the largest voltage of each pair from"; \
	    echo "40 ns, after the power-up, to the end of the run at 520 ns. The figure is printed and judged"; \
	    echo "by no row. overstress_devices_over counts the devices that exceed the limit in any pair."; \
	    echo; \
	    echo "The run started at $$started, used $${cpu:-an unknown number of} CPU seconds in $${wall:-unknown} s"; \
	    echo "of wall time, and signoff exited with status $$status."; \
	    echo; \
	    echo "## Printed by the bench"; \
	    echo; \
	    echo '```'; \
	    if [ -s "$$run/post.log" ]; then cat "$$run/post.log"; else echo "The post script printed nothing."; fi; \
	    echo '```'; \
	    echo; \
	    echo "## Output of signoff"; \
	    echo; \
	    echo '```'; \
	    tail -n 20 $(STRESS_OUT).log; \
	    echo '```'; \
	} > $(STRESS_RECORD); \
	cat $(STRESS_RECORD); \
	[ -s "$$run/post.log" ] && grep -q '^overstress_v = ' "$$run/post.log" || status=1; \
	exit $$status

# Each block's shortest bench at the crossings of the specification's ranges,
# from benches/crossed_corners.toml, kept out of CI. The whole plan takes about
# two CPU hours. CROSSED_CORNERS and CROSSED_BENCHES narrow it (names with
# commas). The record is written whatever the runs give, and the target fails
# when a run or a binding figure failed.
CROSSED_CONFIG  := benches/crossed_corners.toml
CROSSED_OUT     := build/crossed
CROSSED_CORES   := 3
CROSSED_CORNERS :=
CROSSED_BENCHES :=
CROSSED_RECORD  := doc/crossed_corners.md
CROSSED_NARROW  := --corners '$(CROSSED_CORNERS)' --benches '$(CROSSED_BENCHES)'

.PHONY: crossed-corners
crossed-corners: | $(COSIM_LIB)
	@plan=$$(python3 -m model.crossed_corners plan $(CROSSED_NARROW)) || exit 2; \
	rm -rf $(CROSSED_OUT); mkdir -p $(CROSSED_OUT) $(dir $(CROSSED_RECORD)); \
	echo "$$plan" > $(CROSSED_OUT)/plan.txt; \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); status=0; \
	while read -r name corners benches; do \
	    command="signoff sim $(CROSSED_CONFIG) $$benches --corner $$corners --samples 0 -j $(CROSSED_CORES) --out $(CROSSED_OUT)/$$name"; \
	    echo "$$command"; \
	    /usr/bin/time -f '%U %e' -o $(CROSSED_OUT)/$$name.time $$command < /dev/null > $(CROSSED_OUT)/$$name.log 2>&1; code=$$?; \
	    [ $$code -eq 0 ] || status=1; \
	    times=$$(tail -n 1 $(CROSSED_OUT)/$$name.time 2>/dev/null); \
	    echo "| \`$$command\` | $$code | $${times% *} | $${times#* } |" >> $(CROSSED_OUT)/invocations.md; \
	done < $(CROSSED_OUT)/plan.txt; \
	python3 -m model.crossed_corners record $(CROSSED_NARROW) --runs $(CROSSED_OUT) > $(CROSSED_OUT)/record.md \
	    2> $(CROSSED_OUT)/record.err || status=1; \
	{ \
	    echo "Generated by \`make crossed-corners\` (CROSSED_CORNERS='$(CROSSED_CORNERS)', CROSSED_BENCHES='$(CROSSED_BENCHES)')."; \
	    echo "The runs started at $$started and ended at $$(date -u '+%Y-%m-%d %H:%M UTC')."; \
	    echo; \
	    echo "# Crossed corners"; \
	    echo; \
	    echo "The locked corners (typical, slow and fast) hold the specification's rows in CI. Here each"; \
	    echo "block's shortest bench runs once, without mismatch, at corners that cross the ranges of"; \
	    echo "supply (1.08 to 1.32 V), temperature (-20 to 85 C), process and passives in other ways."; \
	    echo "sf and fs run only the benches of blocks that balance N against P. The sleep bench runs at"; \
	    echo "85 C at every crossing, as its row asks. A run that failed or printed nothing is listed as"; \
	    echo "a failure. A stretch row is printed only."; \
	    echo; \
	    cat $(CROSSED_OUT)/record.md; \
	    if [ -s $(CROSSED_OUT)/record.err ]; then echo; cat $(CROSSED_OUT)/record.err; fi; \
	    echo; \
	    echo "## Invocations"; \
	    echo; \
	    echo "| Command | Exit status | CPU (s) | Wall (s) |"; \
	    echo "|---|---|---|---|"; \
	    cat $(CROSSED_OUT)/invocations.md 2>/dev/null; \
	    echo; \
	    echo "## Output of signoff"; \
	    while read -r name corners benches; do \
	        echo; \
	        echo '```'; \
	        tail -n 4 $(CROSSED_OUT)/$$name.log 2>/dev/null || echo "$$name left no log"; \
	        echo '```'; \
	    done < $(CROSSED_OUT)/plan.txt; \
	} > $(CROSSED_RECORD); \
	cat $(CROSSED_RECORD); \
	exit $$status

# The control logic through the stock OpenROAD flow, from synthesis to
# detailed routing under build/flow. A change to the RTL or to flow/ starts
# the run afresh. flow-bench times the routed design at the slow and fast
# corners and prints its figures.
FLOW_ROUTED := build/flow/results/ihp-sg13g2/drytwin_ctrl/base/5_route.odb
FLOW_FILES  := $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)

.PHONY: flow flow-bench
flow: $(FLOW_ROUTED)

$(FLOW_ROUTED): $(RTL_SV) $(FLOW_FILES)
	$(PYTHON_EXE) flow/drytwin_flow.py run

flow-bench: flow
	$(PYTHON_EXE) flow/drytwin_flow.py figures

# Bench times of one `signoff run signoff/drytwin.toml`, booked from each run's
# own log, into doc/bench_times.md. BENCH_TIMES_RUN names the run folder (by
# default the last run's), and CI_SECONDS the wall time that .ci/run printed.
BENCH_TIMES_RUN ?= build/signoff/drytwin
CI_SECONDS      ?= unknown
BENCH_TIMES_COMMIT = $(shell git -C $(BENCH_TIMES_RUN) rev-parse --short HEAD 2>/dev/null || echo unknown)

.PHONY: bench-times
bench-times: | $(VENV_READY)
	python3 -m model.bench_times $(BENCH_TIMES_RUN) > build/bench_times_table.md
	{ \
	    echo "Generated by \`make bench-times\` on $$(date -u '+%Y-%m-%d %H:%M UTC'), from the signoff run of commit"; \
	    echo "$(BENCH_TIMES_COMMIT) in $(BENCH_TIMES_RUN)."; \
	    echo; \
	    echo "# Bench run times"; \
	    echo; \
	    echo "Every bench of the whole top is bound by the kit's PSP103 evaluations, about 11 us a device"; \
	    echo "and Newton iteration, so a bench costs what its time points cost. The table books every run"; \
	    echo "of one \`signoff run signoff/drytwin.toml\`, its planted faults included, from the run's own log."; \
	    echo "Each ngspice run of a bench ends with \`rusage totalcputime\`, which this ngspice prints as the"; \
	    echo "run's elapsed time. signoff gives each run a core of its own, so that is the run's CPU time"; \
	    echo "plus whatever else the machine was doing. A model run adds up its three ngspice runs and"; \
	    echo "leaves out its Python part (about 25 s). The logic and flow benches run no ngspice."; \
	    echo; \
	    echo "The budgets a run are for a machine where the converter at typical runs alone in"; \
	    echo "about 430 s, and the converter's own typical run states this machine's speed against it."; \
	    echo "The whole \`.ci/run\` of this run took $(CI_SECONDS) s of wall time."; \
	    echo; \
	    cat build/bench_times_table.md; \
	} > doc/bench_times.md
	cat doc/bench_times.md

# Datasheet curves, and the table of the correction's known limits under build/,
# from the run folders of a model bench run and a wake bench run (by default
# those of the last `signoff run`); the datasheet names the runs.
MODEL_RUN ?= build/signoff/drytwin/spec/model/typical_sample_1
WAKE_RUN  ?= build/signoff/drytwin/spec/wake/typical

.PHONY: datasheet-curves
datasheet-curves:
	python3 -m model.datasheet spectra $(MODEL_RUN) doc/model_spectra.png
	python3 -m model.datasheet convergence $(MODEL_RUN) doc/model_convergence.png
	python3 -m model.datasheet wake $(WAKE_RUN) doc/wake_codes.png
	python3 -m model.datasheet limits $(MODEL_RUN) build/datasheet_limits.md

# Block runs of each logic output's window at the slow and fast corners: the
# DAC's MSB moves, and arm, cen, run, win and pn on the drawn core. Kept out of
# CI. WINDOW_CONFIG names the configuration that lists the window benches. The
# record is written whatever the runs give, and the target then exits with
# signoff's status, or fails when the record could not be made.
WINDOW_CONFIG  ?= signoff/drytwin.toml
WINDOW_OUT     := build/runs/windows-edges
WINDOW_COMMAND  = signoff sim $(WINDOW_CONFIG) window_moves window_arm window_clock window_track --corner slow,fast -j 2 --out $(WINDOW_OUT)
WINDOW_RECORD  := doc/window_edges.md

.PHONY: window-edges
window-edges:
	@rm -rf $(WINDOW_OUT) $(WINDOW_OUT).time; mkdir -p $(dir $(WINDOW_OUT)) $(dir $(WINDOW_RECORD)); \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	/usr/bin/time -f '%U %e' -o $(WINDOW_OUT).time $(WINDOW_COMMAND) > $(WINDOW_OUT).log 2>&1; status=$$?; \
	times=$$(tail -n 1 $(WINDOW_OUT).time 2>/dev/null); cpu=$${times% *}; wall=$${times#* }; \
	python3 -m model.window_edges record $(WINDOW_OUT) > $(WINDOW_OUT).md 2> $(WINDOW_OUT).err || status=1; \
	{ \
	    echo "Generated by \`make window-edges\`, which ran \`$(WINDOW_COMMAND)\`."; \
	    echo; \
	    echo "# Windows of the logic's outputs"; \
	    echo; \
	    echo "Each output of the logic may reach the analog core anywhere in a window after the falling"; \
	    echo "edge at the clk pin. These block runs show what sets each edge of the windows. The DAC bench"; \
	    echo "(benches/window_moves.sp) moves bit 8 on both sides of channel A from the reset state and"; \
	    echo "back, behind the channel's bonded reference pins and decoupling. The other three benches"; \
	    echo "drive the drawn core alone, its top plates loaded by 2.2 pF each, with every logic input"; \
	    echo "from an ideal source with a 100 ps ramp, as the logic's bridge drives it. The arm bench"; \
	    echo "(benches/window_arm.sp) moves arm about the falling edge ahead of each sampling edge and"; \
	    echo "reads the sampling instant from an input ramp. The clock bench (benches/window_clock.sp)"; \
	    echo "moves cen about its falling edges and then stops run with both channels idle. The track"; \
	    echo "bench (benches/window_track.sp) tracks a full-scale step from win at each end of its window,"; \
	    echo "and moves pn against win. Late edges bind at slow and early ones at fast, and every bench"; \
	    echo "runs at both corners. The post script (model/window_edges.py) prints every figure below"; \
	    echo "from the run's capture, and the run of a bench at a corner is the folder"; \
	    echo "$(WINDOW_OUT)/spec/BENCH/CORNER."; \
	    echo; \
	    echo "The runs started at $$started, used $${cpu:-an unknown number of} CPU seconds in $${wall:-unknown} s"; \
	    echo "of wall time on at most two cores, and signoff exited with status $$status."; \
	    echo; \
	    cat $(WINDOW_OUT).md; \
	    if [ -s $(WINDOW_OUT).err ]; then echo; cat $(WINDOW_OUT).err; fi; \
	    echo; \
	    echo "## Output of signoff"; \
	    echo; \
	    echo '```'; \
	    tail -n 12 $(WINDOW_OUT).log; \
	    echo '```'; \
	} > $(WINDOW_RECORD); \
	cat $(WINDOW_RECORD); \
	exit $$status

# The converter and its logic at the fast corner with every output group at
# the early edge of its window, over the first frames of both channels. Kept
# out of CI. The record is written whatever the run gives, and the target then
# fails when signoff failed, the post script printed nothing, or anything in
# the analog core fired early.
EARLY_OUT     := build/runs/windows-early
EARLY_COMMAND  = signoff sim $(WINDOW_CONFIG) early_edges --corner fast -j 1 --out $(EARLY_OUT)
EARLY_RECORD  := doc/early_edges.md

.PHONY: early-edges
early-edges: | $(COSIM_LIB)
	@rm -rf $(EARLY_OUT) $(EARLY_OUT).time; mkdir -p $(dir $(EARLY_OUT)) $(dir $(EARLY_RECORD)); \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	/usr/bin/time -f '%U %e' -o $(EARLY_OUT).time $(EARLY_COMMAND) > $(EARLY_OUT).log 2>&1; status=$$?; \
	times=$$(tail -n 1 $(EARLY_OUT).time 2>/dev/null); cpu=$${times% *}; wall=$${times#* }; \
	run=$(EARLY_OUT)/spec/early_edges/fast; \
	{ \
	    echo "Generated by \`make early-edges\`, which ran \`$(EARLY_COMMAND)\`."; \
	    echo; \
	    echo "# Logic outputs at their early edges"; \
	    echo; \
	    echo "The early edges bench (benches/early_edges.sp) runs the converter and its logic at the fast"; \
	    echo "corner through the converter harness, with every output group reaching the analog inputs at"; \
	    echo "the early edge of its window: the moves, win, pn, run and the code at 0 ns after the falling"; \
	    echo "edge at the clk pin, cen at 0.05 ns. arm leaves d_cosim with the moves, so it comes at 0 ns,"; \
	    echo "0.05 ns ahead of its own early edge. The logic's clock leads the pin by 0.2 ns for this,"; \
	    echo "which dec's settling 0.3 ns ahead of the falling edge allows. The run covers 205 ns at a DC"; \
	    echo "input: two samples and one conversion of each channel. The post script"; \
	    echo "(model/early_edges.py) finds every edge of the groups, every fall of each sampling latch and"; \
	    echo "every comparator clock pulse in the run's capture."; \
	    echo; \
	    echo "The run ($$run) started at $$started, used $${cpu:-an unknown number of} CPU seconds in"; \
	    echo "$${wall:-unknown} s of wall time, and signoff exited with status $$status."; \
	    echo; \
	    python3 -m model.early_edges record $$run; \
	    echo; \
	    echo "## Output of signoff"; \
	    echo; \
	    echo '```'; \
	    tail -n 8 $(EARLY_OUT).log; \
	    echo '```'; \
	} > $(EARLY_RECORD); \
	cat $(EARLY_RECORD); \
	grep -q '^early_fires = 0$$' $$run/post.log 2>/dev/null || status=1; \
	exit $$status
