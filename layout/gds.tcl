load ota
gds write ota.gds
quit -noprompt
