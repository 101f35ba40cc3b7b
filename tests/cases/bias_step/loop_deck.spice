* stand-in for the loop bench, which the study reads only for its figures' names
.control
echo "pm_deg_1v0 = 60"
.endc
.end
