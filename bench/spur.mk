# ----------------------------------------------------------------------------
# spur.mk      Spur known-answer case and one-off checks
# ----------------------------------------------------------------------------

.PHONY: test-spur-case spur-duty spur-tight spur

# known-answer case, 2.0 ps of divb delay at tt
test-spur-case: meas
	bash tests/cases/spur_skew.sh

# Reference duty error at VD = 0, tt nominal sample. A duty error is a
# common skew, which shows fully at the centre point.
spur-duty: meas
	@for duty in 0.49 0.51; do \
	  echo "reference duty $$duty"; \
	  SPUR_CENTER=1 SPUR_DUTY=$$duty signoff sim bench/spur.toml spur --corner tt --samples 0 || exit 1; \
	done

# every tolerance tightened tenfold, tt nominal sample
spur-tight: meas
	SPUR_TIGHTEN=1 signoff sim bench/spur.toml spur --corner tt --samples 0

# one run at tt on the nominal sample
spur: meas
	signoff sim bench/spur.toml spur --corner tt --samples 0
