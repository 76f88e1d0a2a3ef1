# alyon-tank: set-up and test commands.
# Simulations run through signoff (the project's sign-off tool), which
# supplies the kit's models at the corner and the leaf blocks' netlists.
#
#   make tune                                  tt, 1.8 V, 27 C
#   make tune CORNER=ss VDD=1.71 TEMP=-20      any process with supply and temperature
#   make startup | make pnoise-est             same CORNER/VDD/TEMP options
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

.PHONY: tune startup pnoise-est test signoff lock unit help

help:
	@sed -n '2,12p' Makefile

tune:
	$(call sim,tune)
	@cat $$(ls -td $(call post_logs,tune)/*/ | head -n 1)post.log

startup:
	$(call sim,startup)
	@cat $$(ls -td $(call post_logs,startup)/*/ | head -n 1)post.log

pnoise-est:
	$(call sim,pnoise)

unit:
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

signoff:
	$(SIGNOFF) run $(CONFIG)

# What CI runs: the measurement code's tests, the lock, then the whole
# sign-off run (its verdict is OPEN while rows stand in signoff/pending;
# FAIL or ERROR stops CI).
test: unit lock signoff
