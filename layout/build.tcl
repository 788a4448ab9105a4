source [file join [file dirname [info script]] channel.tcl]
writeall force
gds write channel_magic.gds
quit -noprompt
