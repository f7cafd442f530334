# gm/ID tables and sizing

GMID_RUN := build/gmid
GMID_VDS := 0.6
GMID_TABLES := $(addprefix gmid/tables/sg13_hv_,nmos_l0p45.csv nmos_l1.csv nmos_l4.csv pmos_l0p4.csv pmos_l1.csv pmos_l4.csv)

.PHONY: gmid

gmid: $(GMID_TABLES) gmid/sizes.txt

# Sweep the devices and tabulate
# GMID_VDS must match the vds parameter of the deck.
$(GMID_TABLES) &: gmid/sweep.sp gmid/extract.py
	@mkdir -p $(GMID_RUN) gmid/tables
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(GMID_RUN)/.spiceinit
	echo 'set num_threads=1' >> $(GMID_RUN)/.spiceinit
	rm -f $(GMID_RUN)/sweep.dat
	cd $(GMID_RUN) && ngspice -b $(CURDIR)/gmid/sweep.sp > sweep.log 2>&1 || { cat sweep.log; exit 1; }
	$(PYTHON) gmid/extract.py $(GMID_RUN)/sweep.dat gmid/tables $(GMID_VDS)

# Size the preamplifier and bias
gmid/sizes.txt: $(GMID_TABLES) gmid/size.py
	$(PYTHON) gmid/size.py gmid/tables $@
