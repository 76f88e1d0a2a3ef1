# alyon-tank: set-up and test commands.
# Simulations run through signoff (the project's sign-off tool), which
# supplies the kit's models at the corner and the leaf blocks' netlists.
#
#   make tune                                  tt, 1.8 V, 27 C, Vctrl 0.20 to 1.50 V
#   make tune CORNER=ss VDD=1.71 TEMP=-20      any process with supply and temperature
#   make startup | make pnoise-est             same CORNER/VDD/TEMP options
#   make wake-osc                              pd falling, then en, to the frequency; not in CI
#   make model-check CORNER=ss VDD=1.71 TEMP=-20   fits the model on CI's grid, writes model/
#   make crossings                             the four crossings of benches/crossings.toml, not in CI
#   make layout                                draws vco_core and var_net into build/layout
#   make test                                  what CI runs: the lock, then the sign-off run with
#                                              the unit tests and the drawn blocks' runs beside it
#   make signoff                               the whole sign-off run
#
# CORNER is tt, ss, ff or a corner of signoff/alyon.toml (ss_cold ss_hot
# ff_cold ff_hot). VDD is 1.62 to 1.98 V and TEMP -40 to 125 C; a target
# refuses anything else before it runs. Python runs from build/ci-venv,
# made with numpy and pytest on first use, unless PYTHON names another.

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
VENV    := build/ci-venv
PYTHON  ?= $(VENV)/bin/python3
CONFIG  := signoff/alyon.toml
CORNER  ?= tt
VDD     ?=
TEMP    ?=

# CORNER is a process (tt, ss, ff) or one of the configuration's corner
# names. A process picks the first corner of that process, whose passives
# go with it (ss: res and cap high, ff: low); VDD and TEMP then replace
# that corner's supply and temperature.
corner_name = $(if $(filter tt,$(CORNER)),tt,$(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_cold,$(CORNER))))
at_args = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
sim = $(strip $(SIGNOFF) sim $(CONFIG) $(1) --corner $(corner_name) $(at_args))
# the run folder of the last `signoff sim` of a bench
post_logs = build/signoff/alyon.sim.$(1)/spec/$(1)
last_run = $$(ls -td $(call post_logs,$(1))/*/ | head -n 1)

# python packages
ifeq ($(abspath $(PYTHON)),$(abspath $(VENV)/bin/python3))
python_ready := $(VENV)/.packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

# refusals
corner_targets := tune startup pnoise-est model-check wake-osc
kit_targets    := $(corner_targets) crossings layout signoff test
given = $(filter command environment override,$(firstword $(origin $(1))))
corners = tt ss ff $(filter-out tt,$(shell awk '/^\[\[corner\]\]/ { c = 1; next } /^\[/ { c = 0 } c && /^name *=/ { split($$0, q, "\""); print q[2] }' $(CONFIG) signoff/alyon.limits.toml))
# "nan", "out" or nothing for a plain number from $(2) to $(3)
check_number = $(shell printf '%s\n' '$(subst ','\'',$(1))' | awk -v low=$(2) -v high=$(3) '!/^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)$$/ { print "nan"; next } $$0 + 0 < low || $$0 + 0 > high { print "out" }')

ifneq ($(filter $(kit_targets),$(MAKECMDGOALS)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; set it to the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/.),)
$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A)
endif
endif

ifneq ($(filter crossings,$(MAKECMDGOALS)),)
$(foreach v,CORNER VDD TEMP,$(if $(call given,$(v)),$(error make crossings runs its own four crossings and takes no $(v))))
endif

ifneq ($(filter $(corner_targets),$(MAKECMDGOALS)),)
$(foreach v,CORNER VDD TEMP,$(if $(call given,$(v)),$(if $(strip $($(v))),,$(error $(v)= has no value; give one or leave $(v) out))))
ifeq ($(word 4,$(corners)),)
$(error no corner names read from $(CONFIG) and signoff/alyon.limits.toml)
endif
ifeq ($(and $(filter 1,$(words $(CORNER))),$(filter $(corners),$(CORNER))),)
$(error CORNER=$(CORNER) is not one of $(corners))
endif
ifneq ($(VDD),)
vdd_check := $(call check_number,$(VDD),1.62,1.98)
ifeq ($(vdd_check),nan)
$(error VDD=$(VDD) is not a number of volts)
else ifneq ($(vdd_check),)
$(error VDD=$(VDD) is outside 1.62 to 1.98 V)
endif
endif
ifneq ($(TEMP),)
temp_check := $(call check_number,$(TEMP),-40,125)
ifeq ($(temp_check),nan)
$(error TEMP=$(TEMP) is not a number of degrees C)
else ifneq ($(temp_check),)
$(error TEMP=$(TEMP) is outside -40 to 125 C)
endif
endif
endif

.PHONY: tune startup pnoise-est model-check wake-osc crossings test signoff lock unit help layout
.SECONDARY:

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := vco_core var_net

help:
	@sed -n '2,/^$$/s/^# \{0,1\}//p' Makefile

$(VENV)/bin/python3:
	/usr/bin/python3 -m venv $(VENV)

$(VENV)/.packages: $(VENV)/bin/python3
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

# gds from the block's script; signoff's magic extraction, then its
# parallel fingers folded into m-instances for the whole-oscillator benches
layout: $(DRAWN:%=build/extracted/%.merged.spice)

build/layout/%.gds: layout/%.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

build/extracted/%.merged.spice: build/layout/%.gds spice/%.spice layout/merge_fingers.py | $(python_ready)
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# rows named for tt hold at tt alone, so another corner leaves them out
shown = awk -v corner=$(corner_name) 'corner != "tt" && /^row [A-Za-z0-9_]+_tt,/ { n++; next } { print } END { if (n) print n " rows named for tt are judged at tt only and not shown at " corner }'

filtered = echo "$(call sim,$(1))"; $(call sim,$(1)) 2>&1 | $(shown)

# $(call report,BENCH,LOG,FIRST LINE): the run's log without its bank
# stress lines, then signoff's own lines. A log older than the run is no
# result, since a failed run can leave the last one's folder.
define report
echo "$(call sim,$(1))"; start=$$(mktemp); status=0; \
screen=$$($(call sim,$(1)) 2>&1) || status=$$?; \
run=$$(ls -td $(call post_logs,$(1))/*/ 2>/dev/null | head -n 1); \
if [ -z "$$run" ] || [ ! "$${run}$(2)" -nt "$$start" ]; then \
  rm -f "$$start"; printf '%s\n' "$$screen"; echo "make: the $(1) run left no $(2)" >&2; exit 1; \
fi; \
rm -f "$$start"; \
$(if $(3),echo "$(3)";) \
grep -v '^bank_vmax_v *=' "$${run}$(2)"; \
printf '%s\n' "$$screen" | $(shown); \
echo "whole log$(if $(filter tune,$(1)),$(tune_log_note)): $${run}$(2)"; \
exit $$status
endef

tune_log_note := , with the bank switch stress lines
pnoise_first_line := Phase noise estimates from .noise and a Leeson sum, not a simulated phase noise:

# tune is a command bench: its measurement goes to command.log
# the specification's sweep, not CI's grid
tune: export TUNE_GRID := full
tune: layout | $(python_ready)
	@$(call report,tune,command.log)

startup: layout | $(python_ready)
	@$(call report,startup,post.log)

pnoise-est: layout | $(python_ready)
	@$(call report,pnoise,post.log,$(pnoise_first_line))

# the oscillating wake: en 0, 300 and 600 ns after pd falls, against a
# start from standby
wake-osc: layout | $(python_ready)
	@$(call report,wake_osc,post.log)

# the tune bench fits the model and prints it against the transistors; the
# startup, pushing and cin benches give the file its start-up time, pushing
# and pin capacitance
# the same grid as CI
model-check: export TUNE_GRID := ci
model-check: layout | $(python_ready)
	@$(call filtered,tune)
	@$(call filtered,startup)
	@$(call filtered,pushing)
	@$(call filtered,cin)
	$(PYTHON) -m meas.model $(call last_run,tune) --corner $(corner_name) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) \
	  --model-check --startup $(call last_run,startup) --pushing $(call last_run,pushing) --cin $(call last_run,cin) \
	  --source "make model-check on commit $$(git rev-parse --short HEAD), corner $(corner_name)$(if $(VDD), $(VDD) V)$(if $(TEMP), $(TEMP) C)"

# outside signoff/, since CI runs every configuration there
crossings: layout | $(python_ready)
	$(SIGNOFF) run benches/crossings.toml --out build/crossings

unit: | $(python_ready)
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

# the drawn blocks' own configurations, then the whole run on their
# extracted netlists
signoff: layout | $(python_ready)
	$(SIGNOFF) run signoff/vco_core.toml
	$(SIGNOFF) run signoff/var_net.toml
	$(SIGNOFF) run $(CONFIG)

# What CI runs: the lock, then the whole sign-off run with the measurement
# code's tests and the drawn blocks' own configurations beside it, each
# into its log; any of them failing fails the target (the whole run's
# verdict is OPEN while rows stand in signoff/pending; FAIL or ERROR fails)
test: lock layout | $(python_ready)
	@mkdir -p build/test; \
	( $(PYTHON) -m pytest -q tests >build/test/unit.log 2>&1 ) & unit=$$!; \
	( $(SIGNOFF) run signoff/vco_core.toml && $(SIGNOFF) run signoff/var_net.toml ) >build/test/blocks.log 2>&1 & blocks=$$!; \
	$(SIGNOFF) run $(CONFIG); whole=$$?; \
	wait $$unit; u=$$?; wait $$blocks; b=$$?; \
	echo; echo "== unit tests: $(PYTHON) -m pytest -q tests"; cat build/test/unit.log; \
	echo; echo "== signoff run of signoff/vco_core.toml, then signoff/var_net.toml"; cat build/test/blocks.log; \
	echo; echo "unit tests exit $$u; vco_core and var_net exit $$b; whole oscillator exit $$whole"; \
	[ $$u -eq 0 ] && [ $$b -eq 0 ] && [ $$whole -eq 0 ]
