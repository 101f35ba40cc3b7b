deck that watches nodes of its blocks in a loop that is not named node
vsupply supply 0 2
xone supply mid 0 joint
.control
tran 1u 10u
foreach joint xone.J1
  echo $joint
end
.endc
.end
