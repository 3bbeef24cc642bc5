lausc OTA hold-phase loop

.include hold_loop.spice

.end
