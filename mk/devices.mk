.PHONY: devices clean-devices

devices:
	tclsh doc/devices.tcl

clean-devices:
	rm -rf build/devices
