deck that watches every listed node of its blocks
vsupply supply 0 2
xone supply mid 0 joint
xtwo supply out 0 gate
xthree supply mid law_joint
.control
tran 1u 10u
foreach node xone.J1 XTWO.g
+ xtwo.h
  echo $node
end
.endc
.end
