# ----------------------------------------------------------------------------
# osc.mk      Oscillator settling check and corner crossings
# ----------------------------------------------------------------------------

.PHONY: cm-settle crossings-osc

OSC_OUT = build/osc

# ----------------------------------------------------------------------------
# Settling check of vcocm
# ----------------------------------------------------------------------------
# The common-mode ratio at tt with every settling time of the bench as
# written and doubled. The check fails when the two differ by 0.005 or more.
cm-settle:
	@mkdir -p $(OSC_OUT)
	signoff sim signoff/amidrift.toml vcocm --corner tt --samples 0 -j 1 --out $(OSC_OUT)/settle1 | tee $(OSC_OUT)/settle1.txt
	VCOCM_SETTLE_SCALE=2 signoff sim signoff/amidrift.toml vcocm --corner tt --samples 0 -j 1 --out $(OSC_OUT)/settle2 | tee $(OSC_OUT)/settle2.txt
	@awk 'match($$0, /cm_ratio=[-0-9.e]+/) { v[FILENAME] = substr($$0, RSTART + 9, RLENGTH - 9) + 0 } \
	  END { a = v["$(OSC_OUT)/settle1.txt"]; b = v["$(OSC_OUT)/settle2.txt"]; \
	    if (a == "" || b == "") { print "error: cm_ratio missing"; exit 1 } \
	    d = a - b; if (d < 0) d = -d; printf "cm_ratio %.4f, doubled %.4f, change %.4f\n", a, b, d; exit !(d < 0.005) }' \
	  $(OSC_OUT)/settle1.txt $(OSC_OUT)/settle2.txt

# ----------------------------------------------------------------------------
# Crossings outside CI
# ----------------------------------------------------------------------------
# Process against supply and temperature, then the passives against the
# transistors, which the corners of the limits file do not pair.
crossings-osc:
	@mkdir -p $(OSC_OUT)
	@{ echo 'include = "signoff/amidrift.toml"'; \
	  echo '[[corner]]'; echo 'name = "ss_res_bcs"'; echo 'process = "ss"'; echo 'vdd = 1.14'; echo 'temp = 105'; \
	  echo 'res = "bcs"'; echo 'cap = "bcs"'; echo 'hbt = "bcs"'; \
	  echo '[[corner]]'; echo 'name = "ff_res_wcs"'; echo 'process = "ff"'; echo 'vdd = 1.26'; echo 'temp = -40'; \
	  echo 'res = "wcs"'; echo 'cap = "wcs"'; echo 'hbt = "wcs"'; } > $(OSC_OUT)/crossings.toml
	@failed=""; \
	for bench in vco vcocm vcostart; do \
	  signoff sim signoff/amidrift.toml $$bench --samples 0 -j 1 --corner slow --at vdd=1.14 --at temp=-40 --out $(OSC_OUT)/x_ss_cold_$$bench || failed="$$failed ss_cold:$$bench"; \
	  signoff sim signoff/amidrift.toml $$bench --samples 0 -j 1 --corner fast --at vdd=1.14 --at temp=105 --out $(OSC_OUT)/x_ff_hot_$$bench || failed="$$failed ff_hot:$$bench"; \
	  signoff sim $(OSC_OUT)/crossings.toml $$bench --samples 0 -j 1 --corner ss_res_bcs --out $(OSC_OUT)/x_ss_bcs_$$bench || failed="$$failed ss_bcs:$$bench"; \
	  signoff sim $(OSC_OUT)/crossings.toml $$bench --samples 0 -j 1 --corner ff_res_wcs --out $(OSC_OUT)/x_ff_wcs_$$bench || failed="$$failed ff_wcs:$$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings with a missed row or a failed run:$$failed"; exit 1; fi
