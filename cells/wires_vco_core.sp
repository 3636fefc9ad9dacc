* kaivo estimated wire and bottom-plate loads of the drawn core

.subckt wires_vco_core tankp tankn vcp vcn gp gn tail vb vss
* tank rails and bank bottom plates
cwtp tankp vss 60f
cwtn tankn vss 60f

* coupling-capacitor bottom plates, 2500 um2 of metal3 at 0.035 ff/um2 plus routing
cwvp vcp vss 100f
cwvn vcn vss 100f

* gate nets with the tap bottom plates
cwgp gp vss 50f
cwgn gn vss 50f

* tail net across the mirror array, vb feed
cwt tail vss 80f
cwb vb vss 20f
.ends wires_vco_core
