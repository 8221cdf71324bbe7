# ----------------------------------------------------------------------------
# loop.mk      Closed-loop corners and divider crossings
# ----------------------------------------------------------------------------

.PHONY: loop-corners crossings-div

LOOP_CORNERS = tt slow fast

# closed loop at every corner, one folder each
loop-corners: meas
	@for corner in $(LOOP_CORNERS); do \
	  signoff sim signoff/amidrift.toml loop --corner $$corner --out $(BUILD)/loop-corners/$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Divider chain at the supply and temperature crossings
# ----------------------------------------------------------------------------
# Slow devices cold and fast devices hot, both at the low supply, each with
# the passives at both of their corners. The configuration is written here
# because the crossings are not corners of the specification.
CROSSINGS_DIV = $(BUILD)/crossings-div

crossings-div:
	@mkdir -p $(CROSSINGS_DIV)
	@{ \
	  echo 'include = "signoff/amidrift.limits.toml"'; \
	  echo '[library]'; \
	  echo 'cells = ["cml_div2", "cml2cmos", "tspc_div2"]'; \
	  echo 'schematic = "spice/{cell}.sp"'; \
	  echo '[[bench]]'; \
	  echo 'name = "div"'; \
	  echo 'command = "bash bench/div.sh"'; \
	  echo 'cell = ["cml_div2", "cml2cmos", "tspc_div2"]'; \
	  for process in ss ff; do \
	    for passives in wcs bcs; do \
	      temp=$$( [ $$process = ss ] && echo -40 || echo 105 ); \
	      echo '[[corner]]'; \
	      echo "name = \"$${process}_$${passives}\""; \
	      echo "process = \"$$process\""; \
	      echo 'vdd = 1.14'; \
	      echo "temp = $$temp"; \
	      echo "res = \"$$passives\""; \
	      echo "cap = \"$$passives\""; \
	      echo "hbt = \"$$passives\""; \
	    done; \
	  done; \
	} > $(CROSSINGS_DIV)/div.toml
	@for corner in ss_wcs ss_bcs ff_wcs ff_bcs; do \
	  signoff sim $(CROSSINGS_DIV)/div.toml div --corner $$corner --out $(CROSSINGS_DIV)/$$corner || exit 1; \
	done
