# The kit's set-up for the driver's schematic
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# The kit opens a listener on TCP port 2022 for a waveform viewer, which runs
# started together would fight over, so we leave it closed.
set bespice_listen_port {}
