# ----------------------------------------------------------------------------
# osc.mk      Oscillator settling check
# ----------------------------------------------------------------------------

.PHONY: vcocm-settle vco-split bias-kick

OSC_OUT ?= $(BUILD)/osc

# ----------------------------------------------------------------------------
# Settling check of vcocm
# ----------------------------------------------------------------------------
# The common-mode ratio at tt with every settling time of the bench as
# written and doubled. The check fails when the two differ by 0.005 or more.
vcocm-settle:
	@mkdir -p $(OSC_OUT)
	signoff sim signoff/amidrift.toml vcocm --corner tt --samples 0 -j 1 --out $(OSC_OUT)/settle1 | tee $(OSC_OUT)/settle1.txt
	VCOCM_SETTLE_SCALE=2 signoff sim signoff/amidrift.toml vcocm --corner tt --samples 0 -j 1 --out $(OSC_OUT)/settle2 | tee $(OSC_OUT)/settle2.txt
	@awk 'match($$0, /cm_ratio=[-0-9.e]+/) { v[FILENAME] = substr($$0, RSTART + 9, RLENGTH - 9) + 0 } \
	  END { a = v["$(OSC_OUT)/settle1.txt"]; b = v["$(OSC_OUT)/settle2.txt"]; \
	    if (a == "" || b == "") { print "error: cm_ratio missing"; exit 1 } \
	    d = a - b; if (d < 0) d = -d; printf "cm_ratio %.4f, doubled %.4f, change %.4f\n", a, b, d; exit !(d < 0.005) }' \
	  $(OSC_OUT)/settle1.txt $(OSC_OUT)/settle2.txt

# ----------------------------------------------------------------------------
# Stepped and one-level-a-run vco figures
# ----------------------------------------------------------------------------
# The vco bench at one corner as CI runs it, with VD stepped inside one
# transient, and with each VD level a run of its own. The check fails when
# band_low, band_high or any Kvco of the two differ by 1% or more, or when a
# figure is missing from either.
VCO_CORNER ?= tt

vco-split: meas
	@mkdir -p $(OSC_OUT)
	signoff sim signoff/amidrift.toml vco --corner $(VCO_CORNER) --out $(OSC_OUT)/stepped | tee $(OSC_OUT)/stepped.txt
	VCO_SPLIT=1 signoff sim signoff/amidrift.toml vco --corner $(VCO_CORNER) --out $(OSC_OUT)/split | tee $(OSC_OUT)/split.txt
	@awk -f bench/vco_split.awk $(OSC_OUT)/stepped/spec/vco/$(VCO_CORNER)/command.log \
	  $(OSC_OUT)/split/spec/vco/$(VCO_CORNER)/command.log > $(OSC_OUT)/compare.txt; \
	  status=$$?; cat $(OSC_OUT)/compare.txt; exit $$status

# ----------------------------------------------------------------------------
# Tank start-up on the settled varactor bias filter
# ----------------------------------------------------------------------------
# The bias_settle bench at ss, 1.14 V and -40 C, then the tank kicked with the
# filter started at the levels that run settled to. The second run takes
# about 6 CPU minutes.
BIAS_SLOW_COLD = --corner slow --at temp=-40 --at vdd=1.14

bias-kick:
	@mkdir -p $(OSC_OUT)
	signoff sim signoff/amidrift.toml bias_settle $(BIAS_SLOW_COLD) --out $(OSC_OUT)/bias_settle | tee $(OSC_OUT)/bias_settle.txt
	@vbp=$$(sed -n 's/.*vq_vbp_v=\([-0-9.e]*\).*/\1/p' $(OSC_OUT)/bias_settle.txt); \
	  vbn=$$(sed -n 's/.*vq_vbn_v=\([-0-9.e]*\).*/\1/p' $(OSC_OUT)/bias_settle.txt); \
	  [ -n "$$vbp" ] && [ -n "$$vbn" ] || { echo "error: the settling run gave no settled levels"; exit 1; }; \
	  BIAS_SETTLE_KICK=1 BIAS_SETTLE_VBP=$$vbp BIAS_SETTLE_VBN=$$vbn \
	  signoff sim signoff/amidrift.toml bias_settle $(BIAS_SLOW_COLD) --out $(OSC_OUT)/bias_kick | tee $(OSC_OUT)/bias_kick.txt; \
	  grep -q 'kick_diff_peak_mv=' $(OSC_OUT)/bias_kick.txt || { echo "error: the start-up run gave no figures"; exit 1; }
