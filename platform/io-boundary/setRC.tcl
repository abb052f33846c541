# detail_place.tcl sources $PLATFORM_DIR/setRC.tcl by a fixed path: use the hs layer RC as it lies.
source $::env(FLOW_HOME)/platforms/sky130hs/setRC.tcl
