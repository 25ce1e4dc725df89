*ng_script
* ============================================================================
* mode.ctl : output sign of the rectifier mode
* ============================================================================
*
* Reads measure_mode, 1 (MODE high) or 2, and leaves measure_sign (vector),
* 1 in mode 1 and -1 in mode 2.

.control
if $?measure_mode = 0
  echo "measure error: measure_mode is not set"
  quit 1
end
unlet measure_sign
if $measure_mode = 1
  let measure_sign = 1
end
if $measure_mode = 2
  let measure_sign = -1
end
set measure_found = "$?&measure_sign"
if $measure_found = 0
  echo "measure error: measure_mode is $measure_mode, not 1 or 2"
  quit 1
end
.endc
