PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORE_GDS := build/layout/osc_core.gds

.PHONY: setup loop loop-full loop-fine loop-regulated supply-lock ripple supply-bypass supply-jitter startup-regulated jitter jitter-drawn plots test signoff check clean crossings icp-sweep layout flow

# SET-UP
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-input -r requirements.txt
	touch $@

# One bench at tt, ss_hot and ff_cold with its mode set in the environment ($(1)), bench $(2), folders and logs named
# $(3), and the lines of its command log that match $(4) kept in build/$(3)_CORNER.txt and printed.
define every_corner
	mkdir -p build
	for corner in tt ss_hot ff_cold; do \
	  $(1) signoff sim signoff/pll.toml $(2) --corner $$corner --out build/signoff/$(3)_$$corner \
	    > build/$(3)_$$corner.log 2>&1; \
	  grep -E "$(4)" build/signoff/$(3)_$$corner/spec/$(2)/$$corner/command.log > build/$(3)_$$corner.txt || exit 1; \
	  cat build/$(3)_$$corner.txt; \
	done
endef

# MAIN JOB
# The typical closed loop on transistors, then its lock-transient plot.
loop: setup $(CORE_GDS)
	signoff sim signoff/pll.toml loop --corner tt
	$(PY) scripts/plot_lock.py build/signoff doc/lock_transient.png

# FULL CLOSED LOOP
# The settling run on transistors alone at every corner, about 41 CPU minutes each on the drawn core, outside CI.
loop-full: setup $(CORE_GDS)
	for corner in tt ss_hot ff_cold; do \
	  PLL_LOOP_RUN=full signoff sim signoff/pll.toml loop --corner $$corner --out build/signoff/loop_full_$$corner \
	    > build/loop_full_$$corner.log 2>&1 || exit 1; \
	done
	$(PY) scripts/plot_lock.py build/signoff/loop_full_tt doc/lock_transient.png

# The settling run on transistors alone at ss_hot and reltol 1e-4, outside CI, about twice the CPU of loop-full.
loop-fine: setup $(CORE_GDS)
	signoff sim signoff/pll.toml loop_fine --corner ss_hot > build/loop_fine_ss_hot.log 2>&1
	grep -E "^[a-z_]+ =|^# (cpu|settling)" build/signoff/pll.sim.loop_fine/spec/loop_fine/ss_hot/command.log

# SUPPLY RIPPLE
# The settling run on transistors at tt with 5 mV of 25 MHz on the IP's supply, for its spur.
# signoff sim judges every loop row of the run, so its status is not the test here.
ripple: setup $(CORE_GDS)
	-PLL_LOOP_RUN=full PLL_LOOP_RIPPLE_MV=5 signoff sim signoff/pll.toml loop --corner tt --out build/signoff/loop_ripple \
	  > build/loop_ripple.log 2>&1
	grep -E "^(spur_dbc|phase_error_ps|power_mw) =" build/signoff/loop_ripple/spec/loop/tt/command.log

# SUPPLY TONE IN LOCK
# The loop in lock at tt with 5 mV of 5.3 MHz on the IP's supply, in each mode, outside CI.
supply-lock: setup $(CORE_GDS)
	mkdir -p build
	for mode in bypass regulated; do \
	  PLL_LOOP_MODE=$$mode signoff sim signoff/pll.toml loop_tone --corner tt --out build/signoff/loop_tone_$$mode \
	    > build/loop_tone_$$mode.log 2>&1; \
	  grep -E "^tone_[a-z_]+ =" build/signoff/loop_tone_$$mode/spec/loop_tone/tt/command.log || exit 1; \
	done

# THE LOOP IN REGULATED MODE
# The loop bench with the core rail regulated at every corner, outside CI until the regulated mode is the default.
# signoff sim judges the loop rows of each run against their limits.
loop-regulated: setup $(CORE_GDS)
	$(call every_corner,PLL_LOOP_MODE=regulated,loop,loop_regulated,^[a-z_]+ =)

# SUPPLY TONES IN BYPASS
# The supply bench's tone run and range with the pass device fully on, at every corner, outside CI. signoff sim
# judges the regulator's rows too, which bypass does not measure, so its status is not the test here.
supply-bypass: setup $(CORE_GDS)
	$(call every_corner,PLL_SUPPLY_MODE=bypass,supply,supply_bypass,^[a-z_]+ =|^# )

# SUPPLY JITTER
# The model's supply jitter in both modes and doc/supply.png, from the regulated supply and model runs of a CI run in
# build/signoff/pll and the runs of supply-bypass, outside CI. RJ_PS is the random jitter that the regulator's noise
# adds to, by default the CI run's typical rj_ps.
RJ_PS ?= $(shell sed -n 's/^rj_ps = //p' build/signoff/pll/spec/jitter/tt/command.log 2>/dev/null)

supply-jitter: setup
	@test -n "$(RJ_PS)" || { echo "no rj_ps in build/signoff/pll/spec/jitter/tt/command.log, so give RJ_PS"; exit 1; }
	mkdir -p build
	$(PY) scripts/supply_jitter.py --rj-ps $(RJ_PS) --plot doc/supply.png \
	  --label "make supply-jitter at $$(git rev-parse --short HEAD)" \
	  $(foreach corner,tt ss_hot ff_cold,--corner $(corner) build/signoff/pll/spec/supply/$(corner) \
	    build/signoff/supply_bypass_$(corner)/spec/supply/$(corner) build/signoff/pll/spec/model/$(corner)/model_params.toml) \
	  > build/supply_jitter.txt
	cat build/supply_jitter.txt

# START-UP IN REGULATED MODE
# The start-up bench from the off state with regulate set ahead of enable, at every CI corner, outside CI. The run
# at ss_hot also gives start_cold's crossing at -40 C. Besides the start rows, the bench fails when vddc is not
# within 1 % of 0.9 VDD by the end of BIAS. Every corner runs whatever the one before it gave.
startup-regulated: setup $(CORE_GDS)
	@mkdir -p build; status=0; \
	for corner in tt ss_hot ff_cold; do \
	  PLL_STARTUP_MODE=regulated signoff sim signoff/pll.toml startup --corner $$corner \
	    --out build/signoff/startup_regulated_$$corner > build/startup_regulated_$$corner.log 2>&1 || status=1; \
	  cat build/startup_regulated_$$corner.log; \
	done; \
	exit $$status

# RANDOM JITTER
# The jitter estimate at typical, then the phase-noise plot doc/phase_noise.png from its table.
jitter: setup
	signoff sim signoff/pll.toml jitter --corner tt
	$(PY) scripts/plot_phase_noise.py build/signoff doc/phase_noise.png

# The same estimate on the drawn core, whose devices the noise runs place on the schematic's, outside CI.
jitter-drawn: setup $(CORE_GDS)
	signoff sim signoff/pll.toml jitter_drawn --corner tt
	grep -E "^rj_ps =|cpu time" build/signoff/pll.sim.jitter_drawn/spec/jitter_drawn/tt/command.log

# TESTS
test: setup
	$(PY) -m pytest -q tests

signoff: setup $(CORE_GDS)
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build spec

plots: setup
	$(PY) scripts/plot_tuning.py build/signoff doc/tuning_curves.png

# LAYOUT
# The oscillator core from its Magic script, with EXTBlock added over the rppd resistors, which Magic leaves
# out of its GDS. The target layout also draws doc/osc_core_layout.png.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

$(CORE_GDS): layout/osc_core.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no $@"; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@

layout: $(CORE_GDS)
	klayout -zz -r layout/picture.py -rd gds=$(CORE_GDS) -rd png=doc/osc_core_layout.png

# LOGIC FLOW
# The control logic through the kit's OpenROAD flow to the routed design in build/flow. The signoff run
# takes it through the bench flow.bench instead, in its own folder.
flow:
	flow/run.sh

# CROSSINGS
# Each block's shortest bench at every crossing corner, outside CI, logs in build/crossings. Benches run side by
# side and the corners of one bench one after another, since signoff sim reuses one folder a bench.
CROSSING_CORNERS := ss_cold ff_hot_low tt_wcs tt_bcs ss_bcs ff_wcs ss_bcs_cold
CROSSING_BENCHES := bias pump preset pfd divider out_buffer off_state osc startup
JOBS ?= 4

crossings: setup $(CORE_GDS)
	mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P $(JOBS) -I BENCH sh -c \
	  'for corner in $(CROSSING_CORNERS); do \
	     signoff sim crossings/crossings.toml BENCH --corner $$corner > build/crossings/BENCH.$$corner.log 2>&1; \
	     echo "BENCH $$corner exit $$?"; done'

# PUMP CURRENT SWEEP
# The loop figures with the pump current at 0.7 to 1.3 times its extracted value, from the model's parameter files.
icp-sweep: setup
	mkdir -p build
	for params in tests/cases/model_*.toml; do for scale in 0.7 0.85 1.0 1.15 1.3; do \
	  echo "# $$params, pump current x $$scale"; $(PY) -m model $$params --no-step --icp-scale $$scale | grep -v '^#'; \
	done; done | tee build/icp_sweep.txt
