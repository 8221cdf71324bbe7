# ----------------------------------------------------------------------------
# spur.mk      Spur known-answer case and one-off checks
# ----------------------------------------------------------------------------

.PHONY: test-spur-case spur spur-compare spur-tight spur-confirm spur-budget spur-duty

SPUR_SIM = signoff sim bench/spur.toml spur --corner tt --samples 0
SPUR_OUT = build/spur

# fref and 2 fref spurs, and the common and antisymmetric fref line parts,
# of each condition of the runs in $(1)
SPUR_TABLE = printf '%-28s %-10s %9s %9s %9s %9s\n' run condition fref_dbc 2fref_dbc common_na anti_na; \
	for run in $(1); do \
	  awk -v run=$$(basename $$run) '$$2 == "=" { v[$$1] = $$3 } END { \
	    n = split("diff_m035 diff_0 diff_p035 inph_m035 inph_0 inph_p035", c, " "); \
	    for (i = 1; i <= n; i++) if (("spur_fref_dbc_" c[i]) in v) \
	      printf "%-28s %-10s %9.1f %9.1f %9.1f %9.1f\n", run, c[i], \
	      v["spur_fref_dbc_" c[i]], v["spur_2fref_dbc_" c[i]], v["common_fref_na_" c[i]], v["anti_fref_na_" c[i]] }' \
	    $$run/spec/spur/tt/spur_figures.txt || exit 1; \
	done

# known-answer case, 2.0 ps of divb delay at tt
test-spur-case: meas
	bash tests/cases/spur_skew.sh

# one run at tt on the nominal sample, as in CI
spur: meas
	$(SPUR_SIM) --out $(SPUR_OUT)/fast

# the same run at reltol 1e-5, chgtol 1e-18 and a 1 ps grid across the
# pump pulses, against which the CI settings are compared
spur-compare: meas
	SPUR_METHOD=tight $(SPUR_SIM) --out $(SPUR_OUT)/tight

# every tolerance of the tight run tightened tenfold
spur-tight: meas
	SPUR_TIGHTEN=1 $(SPUR_SIM) --out $(SPUR_OUT)/tighten

# All 8 mismatch samples of one corner at the tight settings, beside the
# same samples of the last CI run, to confirm the worst sample of a corner
# (make spur-confirm CORNER=slow). A sample takes one to three CPU hours.
SPUR_JOBS ?= 4
SPUR_CI   ?= build/signoff/amidrift

spur-confirm: meas
	@test -n "$(CORNER)" || { echo "error: name the corner, as in CORNER=slow" >&2; exit 1; }
	SPUR_METHOD=tight signoff sim bench/spur.toml spur --corner $(CORNER) --samples 8 \
	  -j $(SPUR_JOBS) --out $(SPUR_OUT)/confirm_$(CORNER)
	@printf '%-8s %-6s %9s %9s %9s %9s\n' sample run diff_dbc inph_dbc gain_db center_db; \
	for sample in 1 2 3 4 5 6 7 8; do \
	  for run in tight:$(SPUR_OUT)/confirm_$(CORNER) ci:$(SPUR_CI); do \
	    file=$${run#*:}/spec/spur/$(CORNER)_sample_$$sample/spur_figures.txt; \
	    [ -f $$file ] || continue; \
	    awk -v sample=$$sample -v run=$${run%%:*} '$$2 == "=" { v[$$1] = $$3 } END { \
	      printf "%-8s %-6s %9.1f %9.1f %9.1f %9.1f\n", sample, run, v["diff_spur_dbc"], \
	      v["inph_spur_dbc"], v["spur_gain_db"], v["spur_gain_center_db"] }' $$file; \
	  done; \
	done

# Spur budget by mechanism, tt nominal sample. Each fixture variant is one
# bench run, and the table collects the line parts of every condition.
SPUR_BUDGET = real:both:shared ideal:both:shared real:both:split real:1:shared real:2:shared

spur-budget: meas
	@for variant in $(SPUR_BUDGET); do \
	  set -- $$(echo $$variant | tr : ' '); \
	  echo "budget $$variant"; \
	  SPUR_CHAIN=$$1 SPUR_PUMPS=$$2 SPUR_BIAS=$$3 \
	    $(SPUR_SIM) --out $(SPUR_OUT)/budget_$$1-$$2-$$3 > /dev/null || exit 1; \
	done
	@$(call SPUR_TABLE,$(foreach v,$(SPUR_BUDGET),$(SPUR_OUT)/budget_$(subst :,-,$(v))))

# Reference duty error at VD = 0, tt nominal sample. A duty error is a
# common skew, which shows fully at the centre point.
SPUR_DUTIES = 0.490 0.498 0.502 0.510

spur-duty: meas
	@for duty in $(SPUR_DUTIES); do \
	  echo "reference duty $$duty"; \
	  SPUR_CENTER=1 SPUR_DUTY=$$duty $(SPUR_SIM) --out $(SPUR_OUT)/duty_$$duty > /dev/null || exit 1; \
	done
	@$(call SPUR_TABLE,$(foreach d,$(SPUR_DUTIES),$(SPUR_OUT)/duty_$(d)))
