# writes corner.sp, cells.sp and .spiceinit into the folder $1 for corner $2
dir=$1; corner=$2
mkdir -p "$dir"
cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$dir/.spiceinit"
net="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
awk '/^\.subckt sky130_fd_sc_hd__(ebufn_4|buf_8) /,/^\.ends/' "$net" > "$dir/cells.sp"
case $corner in
  tt) temp=25; vdd=1.8; slewmid=0.1224745n ;;
  ss) temp=100; vdd=1.6; slewmid=0.2236068n ;;
  ff) temp=-40; vdd=1.95; slewmid=0.1224745n ;;
esac
printf '.lib "%s" %s\n.temp %s\n.param vdd=%s slewmid=%s\n' \
  "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" "$corner" "$temp" "$vdd" "$slewmid" > "$dir/corner.sp"
