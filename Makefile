# alyon-tank: set-up and test commands.
# Simulations run through signoff (the project's sign-off tool), which
# supplies the kit's models at the corner and the leaf blocks' netlists.
#
#   make tune                                  tt, 1.8 V, 27 C
#   make tune CORNER=ss VDD=1.71 TEMP=-20      any process with supply and temperature
#   make startup | make pnoise-est             same CORNER/VDD/TEMP options
#   make model-check CORNER=ss VDD=1.71 TEMP=-20   fits the model, writes model/
#   make layout                                draws vco_core and var_net into build/layout
#   make test                                  what CI runs
#   make signoff                               the whole sign-off run

SIGNOFF ?= signoff
PYTHON  ?= python3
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
sim = $(SIGNOFF) sim $(CONFIG) $(1) --corner $(corner_name) $(at_args)
# the run folder of the last `signoff sim` of a bench
post_logs = build/signoff/alyon.sim.$(1)/spec/$(1)
last_run = $$(ls -td $(call post_logs,$(1))/*/ | head -n 1)

.PHONY: tune startup pnoise-est model-check test signoff lock unit help layout
.SECONDARY:

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := vco_core var_net

help:
	@sed -n '2,14p' Makefile

# gds from the block's script; signoff's magic extraction, then its
# parallel fingers folded into m-instances for the whole-oscillator benches
layout: $(DRAWN:%=build/extracted/%.merged.spice)

build/layout/%.gds: layout/%.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

build/extracted/%.merged.spice: build/layout/%.gds spice/%.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# tune is a command bench: its measurement goes to command.log
tune: layout
	$(call sim,tune)
	@cat $$(ls -td $(call post_logs,tune)/*/ | head -n 1)command.log

startup: layout
	$(call sim,startup)
	@cat $$(ls -td $(call post_logs,startup)/*/ | head -n 1)post.log

pnoise-est: layout
	$(call sim,pnoise)

# the tune bench fits the model and prints it against the transistors; the
# startup, pushing and cin benches give the file its start-up time, pushing
# and pin capacitance
model-check: layout
	$(call sim,tune)
	$(call sim,startup)
	$(call sim,pushing)
	$(call sim,cin)
	$(PYTHON) -m meas.model $(call last_run,tune) --corner $(corner_name) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) \
	  --model-check --startup $(call last_run,startup) --pushing $(call last_run,pushing) --cin $(call last_run,cin) \
	  --source "make model-check on commit $$(git rev-parse --short HEAD), corner $(corner_name)$(if $(VDD), $(VDD) V)$(if $(TEMP), $(TEMP) C)"

unit:
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

# the drawn blocks' own configurations, then the whole run on their
# extracted netlists
signoff: layout
	$(SIGNOFF) run signoff/vco_core.toml
	$(SIGNOFF) run signoff/var_net.toml
	$(SIGNOFF) run $(CONFIG)

# What CI runs: the measurement code's tests, the lock, then the whole
# sign-off run (its verdict is OPEN while rows stand in signoff/pending;
# FAIL or ERROR stops CI).
test: unit lock layout signoff
