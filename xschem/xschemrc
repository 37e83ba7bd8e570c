set XSCHEM_LIBRARY_PATH /usr/local/share/xschem/xschem_library/devices:[file normalize [file dirname [info script]]]
