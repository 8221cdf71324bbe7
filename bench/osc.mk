# ----------------------------------------------------------------------------
# osc.mk      Oscillator settling check
# ----------------------------------------------------------------------------

.PHONY: vcocm-settle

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
