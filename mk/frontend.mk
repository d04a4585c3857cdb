# FRONT-END DESIGN RUNS
FRONTEND_BUILD := build/frontend

.PHONY: offset-mismatch frontend-crossed

# Offset of equaliser and summer at the slicer input, 30 fixed-seed mismatch samples at tt,
# codes 0 and 15. signoff prints the spread and sigma of each figure.
offset-mismatch: setup extracted
	signoff sim $(CONFIG) offset_mismatch --corner tt --samples 30 -j 2 --out $(FRONTEND_BUILD)/offset_mismatch

# The front-end benches once at each crossed corner
frontend-crossed: setup
	for corner in ss_cold_hv ff_hot_lv ss_hot_lowrc ff_cold_highrc; do \
	  signoff sim benches/crossed.toml equaliser_ac return_loss bias_op cal_leak cal_release compression \
	    --corner $$corner -j 2 --out $(FRONTEND_BUILD)/crossed_$$corner || exit 1; done
