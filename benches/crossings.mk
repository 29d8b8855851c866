CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_OUT := build/signoff
CROSSINGS := slow_cold fast_hot_low slow_bcs fast_wcs
CROSSINGS_BENCHES := regulator dtc pfd_cp pfd_drivers div5 detector_window quadrupler vco

# one run of a bench at a crossing, each into its own folder with its printout beside it. The
# mismatch samples are judged at the CI corners, so --samples 0 leaves them out here
define crossing_run
CROSSINGS_RUNS += x_$(1)_$(2)$(if $(3),_$(3))
.PHONY: x_$(1)_$(2)$(if $(3),_$(3))
x_$(1)_$(2)$(if $(3),_$(3)):
	@mkdir -p $(CROSSINGS_OUT)
	signoff sim $(CROSSINGS_CONFIG) $(1) --corner $(2) --samples 0 $(if $(3),--at ref_duty=0.$(3)) \
	    --out $(CROSSINGS_OUT)/x_$(1)_$(2)$(if $(3),_$(3)) -j 1 > $(CROSSINGS_OUT)/x_$(1)_$(2)$(if $(3),_$(3)).log 2>&1
endef

$(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,$(bench),$(corner)))))

# the detector bench costs about 25 CPU-minutes a duty, so it runs at 45 % duty, and at 55 % only
# at slow and cold, where the sampler resolves slowest
$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,detector,$(corner),45)))
$(eval $(call crossing_run,detector,slow_cold,55))

# outside CI; make -k -j 3 crossings keeps going past a failed run, three runs at a time
.PHONY: crossings
crossings: $(CROSSINGS_RUNS)
