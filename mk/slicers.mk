SLICER_CORNERS := tt ss_hot ss_cold ff_cold
CROSSED_CORNERS := ss_cold_hv ff_hot_lv ss_hot_lowrc ff_cold_highrc

.PHONY: slicer-offset slicers-crossed

# Every corner's 30 samples of the trim search
slicer-offset: setup extracted
	for corner in $(SLICER_CORNERS); do \
	  signoff sim $(CONFIG) slicer_offset --corner $$corner --samples 30 -j 2 \
	    --out build/slicers/offset_$$corner || exit 1; \
	done

# Design runs outside CI, judged by hand
slicers-crossed: setup
	for corner in $(CROSSED_CORNERS); do \
	  signoff sim benches/crossed.toml slicer_decision tap1_loop clock_duty --corner $$corner \
	    --out build/slicers/crossed_$$corner || exit 1; \
	done
