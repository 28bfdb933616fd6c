* ------------------------------------------------------------------------------
* supply_stated.spice : supply pins in the stated operating conditions
* ------------------------------------------------------------------------------

* Each domain reaches its board source through one package pin (bond wire and
* lead), the chip's decoupling at the pad end of the grid, and the grid from
* there to the block. The values are the operating conditions that the datasheet
* states. The board sources stand for a regulator with its own decoupling.
.param l_pin      = 1.5n
.param r_pin      = 0.1
.param r_grid     = 0.2
.param c_analog   = 500p
.param r_analog   = 0.2
.param c_logic    = 1n
.param r_logic    = 0.1

* AVDD and AVSS, with the analog domain's decoupling between them
Vavdd      avdd_src    0           {vdd}
Ravdd_pin  avdd_src    avdd_lead   {r_pin}
Lavdd_pin  avdd_lead   avdd_chip   {l_pin}
Ravdd_grid avdd_chip   avdd        {r_grid}
Ravss_grid avss        avss_chip   {r_grid}
Lavss_pin  avss_chip   avss_lead   {l_pin}
Ravss_pin  avss_lead   0           {r_pin}
Cdecap_a   avdd_chip   decap_a     {c_analog}
Rdecap_a   decap_a     avss_chip   {r_analog}

* DVDD and DVSS, with the logic grid's decoupling between them
Vdvdd      dvdd_src    0           {dvdd}
Rdvdd_pin  dvdd_src    dvdd_lead   {r_pin}
Ldvdd_pin  dvdd_lead   dvdd_chip   {l_pin}
Rdvdd_grid dvdd_chip   vddd        {r_grid}
Rdvss_grid dvss        dvss_chip   {r_grid}
Ldvss_pin  dvss_chip   dvss_lead   {l_pin}
Rdvss_pin  dvss_lead   0           {r_pin}
Cdecap_d   dvdd_chip   decap_d     {c_logic}
Rdecap_d   decap_d     dvss_chip   {r_logic}

* decoder output cells on a supply of their own, so that the core's VDDD is read
* alone; they return through DVSS
Vdcells      dcells_src  0           {dvdd}
Rdcells_pin  dcells_src  dcells_lead {r_pin}
Ldcells_pin  dcells_lead dcells_chip {l_pin}
Rdcells_grid dcells_chip dcells      {r_grid}
Cdecap_c     dcells_chip decap_c     {c_logic}
Rdecap_c     decap_c     dvss_chip   {r_logic}
