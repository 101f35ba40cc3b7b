deck without a control section
xone supply mid 0 joint
.end
