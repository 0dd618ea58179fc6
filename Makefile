# Poise-Rail: rail-to-rail input/output unity-gain buffer, IHP SG13G2 (sg13_hv).
# Needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module and the sign-off
# tool `signoff`; `make deps` installs the Python packages. Only SIGNOFF PASS is signed off.

SIGNOFF ?= signoff
comma   := ,
PY      ?= python3
CONF    := signoff/poise_rail.toml
SIM     := build/signoff/poise_rail.sim

.PHONY: run deps test pytest layout draw top wire-caps signoff leaves bias-ref devices tracking crossings mismatch-step step-groups plots \
        model-fit model-cards model-thd model-spectrum tmctl-flow cin noise pd-toggle clean

# Main job: the whole buffer following the telemetry staircase at typical, with every leaf as
# drawn and extracted (it draws them first); prints its figures and writes build/follow_tt.png.
run: deps layout
	$(SIGNOFF) sim $(CONF) follow --corner tt
	$(PY) scripts/plot.py follow $(SIM).follow/spec/follow/tt/follow.txt build/follow_tt.png \
	  --note "every leaf extracted (pr_out, pr_bias and pr_steer with joined fingers), tt 3.3 V 27 C: signoff sim $(CONF) follow --corner tt"
	@echo "wrote build/follow_tt.png"

# Python packages that the measurement code, the tests and the plots import
deps:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The test command (CI runs it): measurement-code tests, the drawn leaves and the top, then the
# whole sign-off run (on the extracted leaves) beside each drawn leaf's own sign-off (DRC, LVS,
# its row, its fault) and the top's (DRC, LVS, LEF, pm on its flat extraction, its fault). Every
# run writes to its own folder (build/signoff/NAME) and plants its faults in its own copy of the
# project, so they run side by side.
LEAVES := pr_input pr_out pr_bias pr_steer pr_sum
DRAWN  := $(LEAVES) poise_rail_top
test: deps pytest layout top
	$(MAKE) -j$(words signoff $(DRAWN)) --output-sync=target signoff $(addprefix signoff-,$(DRAWN))

# The drawn leaves (klayout.db and the kit's PCells): build/gds/pr_*.gds. Every bench simulates
# each leaf's extraction less its dummies with all four terminals on one net (build/joined/,
# scripts/join_fingers.py); the blocks in JOINED, whose matching enters no mismatch row, also
# have each device's fingers joined into one instance. Both cut the run time of every bench.
JOINED   := pr_out pr_bias pr_steer
SEPARATE := pr_input pr_sum
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
layout: draw
	for c in $(JOINED); do \
	  $(SIGNOFF) extract signoff/$$c.toml $$c && \
	  $(PY) scripts/join_fingers.py build/extracted/$$c.spice build/joined/$$c.spice || exit 1; \
	done
	for c in $(SEPARATE); do \
	  $(SIGNOFF) extract signoff/$$c.toml $$c && \
	  $(PY) scripts/join_fingers.py --separate build/extracted/$$c.spice build/joined/$$c.spice || exit 1; \
	done

# the GDS alone (a layout fault that LVS must catch rebuilds only this)
draw:
	$(KLAYOUT_PY) layout/pr_input.py
	$(KLAYOUT_PY) layout/pr_out.py
	$(KLAYOUT_PY) layout/pr_bias.py
	$(KLAYOUT_PY) layout/pr_steer.py
	$(KLAYOUT_PY) layout/pr_sum.py

# The whole buffer (layout/poise_rail.py) from the leaves' GDS of make draw: build/gds/poise_rail.gds
# and its LEF abstract build/lef/poise_rail.lef (the top's LVS fault rebuilds with this alone)
top:
	$(KLAYOUT_PY) layout/poise_rail.py

# The wire loads between the leaves in netlist/poise_rail.spice, from the top's flat extraction
# less the leaves' own (scripts/wire_caps.py); commit the netlist with the layout change that
# moved them.
wire-caps: layout top
	$(SIGNOFF) extract signoff/poise_rail_top.toml poise_rail
	$(PY) scripts/wire_caps.py build/extracted/poise_rail.spice --leaves build/extracted \
	  --lvs netlist/poise_rail_lvs.spice --write netlist/poise_rail.spice

pytest:
	$(PY) -m pytest -q tests

# signoff's own makes (fault builds, the controller's flow) must not inherit this make's jobs
NOJOBS := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL
signoff:
	$(NOJOBS) $(SIGNOFF) run $(CONF)

signoff-%:
	$(NOJOBS) $(SIGNOFF) run signoff/$*.toml

leaves: layout
	$(MAKE) -j$(words $(LEAVES)) --output-sync=target $(addprefix signoff-,$(LEAVES))

# The reference of the bias_lines row: the bias bench with pr_bias as schematic at the three
# corners of its configuration, written to bench/bias_ref.toml (commit it with the netlist change
# that moved it). The bench's post compares with the file being replaced and fails where that
# has no values yet, so its verdict is ignored here; scripts/bias_ref.py fails on any line or
# corner that the run did not write.
BIASREF := build/bias_ref
bias-ref:
	rm -rf $(BIASREF)
	-$(SIGNOFF) sim signoff/pr_bias.toml bias --corner tt,ss_cold,ff_hot --schematic -j 2 --out $(BIASREF)
	$(PY) scripts/bias_ref.py $(BIASREF)/spec/bias --corners tt,ss_cold,ff_hot --out bench/bias_ref.toml

# Device data (gm/ID, thresholds at the five corners) -> doc/devices.md
devices:
	$(PY) scripts/devsweep.py --out doc/devices.md

# Outside CI, results recorded in doc/design.md: the shifter's tracking with supply at tt.
tracking:
	for v in 3.0 3.3 3.6; do $(SIGNOFF) sim $(CONF) cm --corner tt --at vdd=$$v || exit 1; done

# Outside CI: the crossings the specification's ranges allow, each block's shortest benches, one
# run at a time, each in build/crossings/CROSSING_BENCH. The passives set against the transistors
# need corners of their own (bench/crossings.toml). --samples 0 leaves out the mismatch rows,
# which would otherwise add 20 thd samples at each corner.
XCONF    := bench/crossings.toml
XBENCHES := cm pm thd testmode follow
XRUNS    := ss_cold,3.6 ff_hot,3.0 ss_cold_bcs, ff_hot_wcs,
crossings:
	@failed=; \
	for x in $(XRUNS); do \
	  corner=$${x%,*}; vdd=$${x#*,}; \
	  for b in $(XBENCHES); do \
	    run=$$corner$${vdd:+_$$vdd}_$$b; \
	    $(SIGNOFF) sim $(XCONF) $$b --corner $$corner $${vdd:+--at vdd=$$vdd} --samples 0 -j 2 \
	      --out build/crossings/$$run \
	      || failed="$$failed $$run"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings FAILED:$$failed (logs in build/crossings/)" >&2; exit 1; fi

# Outside CI: the random hand-over step over 100 mismatch samples at tt and ff_hot (the rows
# take 20), and its split by device groups on the schematic (scripts/step_groups.py).
mismatch-step:
	$(SIGNOFF) sim $(CONF) offstep --corner tt,ff_hot --samples 100 --out build/mismatch_step

step-groups:
	$(PY) scripts/step_groups.py --design current --corner tt
	$(PY) scripts/step_groups.py --design current --corner ff_hot

# The model's parameters at the five corners (the model bench, as in the sign-off run), the
# cards committed under model/cards/ (generated, with their generator named inside), and the
# records too long for CI, run on those cards: THD against frequency and swing, and a long
# spectrum at 100 kHz (scripts/model_thd.py; results recorded in doc/datasheet.md).
CORNERS  := tt,ss_cold,ff_hot,sf_hot,fs_hot
MODELFIT := build/model_fit/spec/model
model-fit:
	$(SIGNOFF) sim $(CONF) model --corner $(CORNERS) -j 5 --out build/model_fit

model-cards:
	for c in $(subst $(comma), ,$(CORNERS)); do cp $(MODELFIT)/$$c/poise_rail_$$c.lib model/cards/ || exit 1; done

model-thd:
	$(PY) scripts/model_thd.py --cards $(MODELFIT) --out build/model_thd | tee build/model_thd.md

model-spectrum:
	$(PY) scripts/model_thd.py --cards $(MODELFIT) --out build/model_spectrum --spectrum | tee build/model_spectrum.md

# Outside CI, results recorded in doc/design.md: the input capacitance against the input level
# (bench/cin.sp, measure/cin.py) at tt and ss_cold, the leaves simulated as extracted as in the
# sign-off run. bench/records.toml is the sign-off configuration plus this bench, so it stays
# out of CI. Writes the runs to CIN_OUT and the plot to CIN_PNG (doc/cin_level.png is drawn with
# CIN_PNG=doc/cin_level.png); fails if any level is missing at either corner.
CIN_OUT ?= build/cin
CIN_PNG ?= build/cin_level.png
cin:
	$(SIGNOFF) sim bench/records.toml cin --corner tt,ss_cold -j 2 --out $(CIN_OUT)
	$(PY) scripts/plot.py cin $(CIN_PNG) $(foreach c,tt ss_cold,$(c)=$(CIN_OUT)/spec/cin/$(c)/cin.txt) \
	  --note "every leaf extracted (pr_out, pr_bias and pr_steer with joined fingers). Data: cin bench, 'signoff sim bench/records.toml cin --corner tt,ss_cold' at commit $(shell git rev-parse --short HEAD); PNG by scripts/plot.py"

# Outside CI: input-referred noise from .noise at tt (bench/noise.sp from bench/records.toml) with
# the source at VDD/2, 0.5 V and VDD-0.5 V, and its density plot
NOISE_OUT ?= build/noise/run
NOISE_PNG ?= build/noise_density.png
noise:
	$(SIGNOFF) sim bench/records.toml noise --corner tt --out $(NOISE_OUT)
	$(PY) scripts/plot.py noise $(NOISE_PNG) "VDD/2 (1.65 V), p-pair, under VCS=$(NOISE_OUT)/spec/noise/tt/noise.txt" \
	  "0.5 V, p-pair alone=$(NOISE_OUT)/spec/noise/tt/noise_p.txt" \
	  "VDD-0.5 V, n-pair alone=$(NOISE_OUT)/spec/noise/tt/noise_n.txt" \
	  --note "tt, 3.3 V, 27 C, every leaf extracted (pr_out, pr_bias and pr_steer with joined fingers). Data: noise bench, 'signoff sim bench/records.toml noise --corner tt' at commit $(shell git rev-parse --short HEAD); PNG by scripts/plot.py"

# Outside CI, results recorded in doc/design.md: PD toggled five times at a 20 us period at
# ss_cold and ff_hot (bench/pd_toggle.sp from bench/records.toml), every wake-up and the tails
# and output devices after each.
pd-toggle:
	$(SIGNOFF) sim bench/records.toml pd_toggle --corner ss_cold,ff_hot -j 2 --out build/pd_toggle

# The controller through the stock OpenROAD flow alone (the tmctl_flow bench runs the same script)
tmctl-flow:
	flow/run.sh build/tmctl_flow

# The committed PNGs in doc/, from a whole sign-off run's data (RUN, every leaf extracted) and the
# model's THD on that run's cards. THD_POINTS: the thd bench's figure at each corner, from RUN.
RUN    ?= build/signoff/poise_rail/spec
NOTE   ?= signoff run $(CONF)
plots:
	$(PY) scripts/plot.py cm doc/gm_vcm.png $(foreach c,tt ss_cold ff_hot sf_hot fs_hot,$(c)=$(RUN)/cm/$(c)/cm.txt) \
	  --note "every leaf extracted (pr_out, pr_bias and pr_steer with joined fingers). Data: cm bench of '$(NOTE)'; PNG by scripts/plot.py"
	$(PY) scripts/plot.py ugfpm doc/ugf_pm_vcm.png $(foreach c,tt ss_cold ff_hot sf_hot fs_hot,$(c)=$(RUN)/cm/$(c)/cm.txt,$(RUN)/pm/$(c)/pm.txt) \
	  --note "every leaf extracted (pr_out, pr_bias and pr_steer with joined fingers). Data: cm and pm benches of '$(NOTE)'; PNG by scripts/plot.py"
	$(PY) scripts/plot.py follow $(RUN)/follow/tt/follow.txt doc/follow_tt.png \
	  --note "every leaf extracted (pr_out, pr_bias and pr_steer with joined fingers), tt 3.3 V 27 C. Data: follow bench of '$(NOTE)'; PNG by scripts/plot.py"
	$(PY) scripts/model_thd.py --cards $(RUN)/model --out build/plots_thd > build/plots_thd.md
	$(PY) scripts/plot.py thd doc/thd_freq.png build/plots_thd/thd.csv $(THD_POINTS) \
	  --note "Lines: the model on the cards of '$(NOTE)' (scripts/model_thd.py). Circles: thd bench, same run, transistors."

clean:
	rm -rf build
