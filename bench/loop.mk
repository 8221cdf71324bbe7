# ----------------------------------------------------------------------------
# loop.mk      Closed loop at every corner
# ----------------------------------------------------------------------------

.PHONY: loop-corners

LOOP_CORNERS = tt slow fast

# closed loop at every corner, one folder each
loop-corners: meas
	@for corner in $(LOOP_CORNERS); do \
	  signoff sim signoff/amidrift.toml loop --corner $$corner --out $(BUILD)/loop-corners/$$corner || exit 1; \
	done
