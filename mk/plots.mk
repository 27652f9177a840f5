.PHONY: plots plot-transimpedance plot-noise plot-calibration plot-supply-impedance plot-crosstalk plot-records

# datasheet curves, outside CI; the runs go to build/plots and the pictures to doc/
# each picture is drawn into build/plots first, so a failed generator leaves the committed one alone
PLOTS_OUT ?= build/plots
PLOTS_JOBS ?= 2
PLOT_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
RECORDS := build/records

plots: plot-transimpedance plot-noise plot-calibration plot-supply-impedance plot-crosstalk plot-records

plot-transimpedance: layout
	@mkdir -p $(PLOTS_OUT)
	$(SIGNOFF) sim signoff/neebal.toml ac --corner $(PLOT_CORNERS) -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/ac
	gnuplot -c doc/plots/transimpedance.gp $(PLOTS_OUT)/ac/spec/ac $(PLOTS_OUT)/transimpedance.png
	mv $(PLOTS_OUT)/transimpedance.png doc/transimpedance.png

plot-noise: layout
	@mkdir -p $(PLOTS_OUT)
	$(SIGNOFF) sim signoff/neebal.toml noise --corner tt -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/noise
	gnuplot -c doc/plots/input-noise.gp $(PLOTS_OUT)/noise/spec/noise $(PLOTS_OUT)/input-noise.png
	mv $(PLOTS_OUT)/input-noise.png doc/input-noise.png

plot-calibration: rtl layout
	@mkdir -p $(PLOTS_OUT)
	$(SIGNOFF) sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 \
	  --out $(PLOTS_OUT)/calibration
	tclsh doc/plots/calibration.tcl $(PLOTS_OUT)/calibration/spec/calibration/tt_imbalance_ua_60.0 \
	  $(PLOTS_OUT)/calibration.dat
	gnuplot -c doc/plots/calibration.gp $(PLOTS_OUT)/calibration.dat $(PLOTS_OUT)/calibration.png
	mv $(PLOTS_OUT)/calibration.png doc/calibration.png

# the die's supply impedance through the package, receiver biased
plot-supply-impedance: layout
	@mkdir -p $(PLOTS_OUT)
	$(SIGNOFF) sim signoff/neebal.toml package --corner $(PLOT_CORNERS) -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/package
	gnuplot -c doc/plots/supply-impedance.gp $(PLOTS_OUT)/package/spec/package $(PLOTS_OUT)/supply-impedance.png
	mv $(PLOTS_OUT)/supply-impedance.png doc/supply-impedance.png

# crosstalk between the dual's channels in the package, both directions at 1 and 2 nH a pin
plot-crosstalk: layout
	@mkdir -p $(PLOTS_OUT)
	$(SIGNOFF) sim signoff/neebal_dual.toml dual_package --corner tt --out $(PLOTS_OUT)/dual_package
	gnuplot -c doc/plots/crosstalk.gp $(PLOTS_OUT)/dual_package/spec/dual_package/tt $(PLOTS_OUT)/crosstalk.png
	mv $(PLOTS_OUT)/crosstalk.png doc/crosstalk.png

# records of the real-number model
plot-records:
	@mkdir -p $(PLOTS_OUT)
	gnuplot -c doc/plots/dac-transfer.gp $(RECORDS)/dac_transfer.dat $(PLOTS_OUT)/dac-transfer.png
	gnuplot -c doc/plots/depth-profile.gp $(RECORDS)/depth_profile.dat $(PLOTS_OUT)/depth-profile.png
	mv $(PLOTS_OUT)/dac-transfer.png doc/dac-transfer.png
	mv $(PLOTS_OUT)/depth-profile.png doc/depth-profile.png
