* mim_array: capacitances between ports and to ground at tt, written by python3 -m kadcell.mim_caps mim_array
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/mim_array.spice
Xarray sump sumn cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3 cp4 cn4 cp5 cn5 cp6 cn6 cpfp cnfp cpfn cnfn cpc cnc vss mim_array
Vsump sump 0 dc 0 ac 0
Vsumn sumn 0 dc 0 ac 0
Vcp0 cp0 0 dc 0 ac 0
Vcn0 cn0 0 dc 0 ac 0
Vcp1 cp1 0 dc 0 ac 0
Vcn1 cn1 0 dc 0 ac 0
Vcp2 cp2 0 dc 0 ac 0
Vcn2 cn2 0 dc 0 ac 0
Vcp3 cp3 0 dc 0 ac 0
Vcn3 cn3 0 dc 0 ac 0
Vcp4 cp4 0 dc 0 ac 0
Vcn4 cn4 0 dc 0 ac 0
Vcp5 cp5 0 dc 0 ac 0
Vcn5 cn5 0 dc 0 ac 0
Vcp6 cp6 0 dc 0 ac 0
Vcn6 cn6 0 dc 0 ac 0
Vcpfp cpfp 0 dc 0 ac 0
Vcnfp cnfp 0 dc 0 ac 0
Vcpfn cpfn 0 dc 0 ac 0
Vcnfn cnfn 0 dc 0 ac 0
Vcpc cpc 0 dc 0 ac 0
Vcnc cnc 0 dc 0 ac 0
Vvss vss 0 dc 0 ac 0
.control
set num_threads=1
let w = 2*pi*1e+06
foreach drive sump sumn cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3 cp4 cn4 cp5 cn5 cp6 cn6 cpfp cnfp cpfn cnfn cpc cnc vss
  alter @v{$drive}[acmag] = 1
  ac lin 1 1e+06 1e+06
  foreach port sump sumn cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3 cp4 cn4 cp5 cn5 cp6 cn6 cpfp cnfp cpfn cnfn cpc cnc vss
    let c = imag(v{$port}#branch)/w
    echo "cap $drive $port = $&c"
  end
  alter @v{$drive}[acmag] = 0
end
.endc
.end
