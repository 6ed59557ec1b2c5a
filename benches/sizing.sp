Bit-cell sizing: off-state leakage of single devices and the read stack
* ------------------------------------------------------------------------------
* sizing.sp   Off-state leakage of the cell's devices
* ------------------------------------------------------------------------------
* Every device has its own drain source, so its current is read alone.

* ==============================================================================
* Pull-down NMOS, VDS = VDD
* ==============================================================================

vpulldown_w150_l130     d_pulldown_w150_l130     0 {vdd}
xpulldown_w150_l130     d_pulldown_w150_l130     0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
vpulldown_w200_l130     d_pulldown_w200_l130     0 {vdd}
xpulldown_w200_l130     d_pulldown_w200_l130     0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
vpulldown_w300_l130     d_pulldown_w300_l130     0 {vdd}
xpulldown_w300_l130     d_pulldown_w300_l130     0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
vpulldown_w150_l200     d_pulldown_w150_l200     0 {vdd}
xpulldown_w150_l200     d_pulldown_w150_l200     0 0 0 sg13_lv_nmos w=0.15u l=0.2u ng=1
vpulldown_w200_l200     d_pulldown_w200_l200     0 {vdd}
xpulldown_w200_l200     d_pulldown_w200_l200     0 0 0 sg13_lv_nmos w=0.2u l=0.2u ng=1
vpulldown_w300_l200     d_pulldown_w300_l200     0 {vdd}
xpulldown_w300_l200     d_pulldown_w300_l200     0 0 0 sg13_lv_nmos w=0.3u l=0.2u ng=1
vpulldown_w150_l300     d_pulldown_w150_l300     0 {vdd}
xpulldown_w150_l300     d_pulldown_w150_l300     0 0 0 sg13_lv_nmos w=0.15u l=0.3u ng=1
vpulldown_w200_l300     d_pulldown_w200_l300     0 {vdd}
xpulldown_w200_l300     d_pulldown_w200_l300     0 0 0 sg13_lv_nmos w=0.2u l=0.3u ng=1
vpulldown_w300_l300     d_pulldown_w300_l300     0 {vdd}
xpulldown_w300_l300     d_pulldown_w300_l300     0 0 0 sg13_lv_nmos w=0.3u l=0.3u ng=1

* ==============================================================================
* Pull-up PMOS, VSD = VDD
* ==============================================================================

vpullup_w150_l130       s_pullup_w150_l130       0 {vdd}
xpullup_w150_l130       0 s_pullup_w150_l130 s_pullup_w150_l130 s_pullup_w150_l130 sg13_lv_pmos w=0.15u l=0.13u ng=1
vpullup_w150_l500       s_pullup_w150_l500       0 {vdd}
xpullup_w150_l500       0 s_pullup_w150_l500 s_pullup_w150_l500 s_pullup_w150_l500 sg13_lv_pmos w=0.15u l=0.5u ng=1
vpullup_w150_l1000      s_pullup_w150_l1000      0 {vdd}
xpullup_w150_l1000      0 s_pullup_w150_l1000 s_pullup_w150_l1000 s_pullup_w150_l1000 sg13_lv_pmos w=0.15u l=1.0u ng=1

* ==============================================================================
* Access NMOS, VDS = VDD/2
* ==============================================================================

vaccess_w300_l130       d_access_w300_l130       0 {vdd/2}
xaccess_w300_l130       d_access_w300_l130       0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
vaccess_w400_l130       d_access_w400_l130       0 {vdd/2}
xaccess_w400_l130       d_access_w400_l130       0 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
vaccess_w500_l130       d_access_w500_l130       0 {vdd/2}
xaccess_w500_l130       d_access_w500_l130       0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* ==============================================================================
* Read stack, both word-line devices off
* ==============================================================================
* The gated device below the stack is taken as on, so the stack sees the
* whole supply.

vreadstack_w500_l130    d_readstack_w500_l130    0 {vdd}
xreadstack_w500_l130_upper d_readstack_w500_l130 0 m_readstack_w500_l130 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xreadstack_w500_l130_lower m_readstack_w500_l130 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.save i(vpulldown_w150_l130) i(vpulldown_w200_l130) i(vpulldown_w300_l130) i(vpulldown_w150_l200)
+ i(vpulldown_w200_l200) i(vpulldown_w300_l200) i(vpulldown_w150_l300) i(vpulldown_w200_l300)
+ i(vpulldown_w300_l300) i(vpullup_w150_l130) i(vpullup_w150_l500) i(vpullup_w150_l1000)
+ i(vaccess_w300_l130) i(vaccess_w400_l130) i(vaccess_w500_l130) i(vreadstack_w500_l130)

.control
set num_threads=1
op

let pulldown_w150_l130_na  = -1e9*i(vpulldown_w150_l130)
let pulldown_w200_l130_na  = -1e9*i(vpulldown_w200_l130)
let pulldown_w300_l130_na  = -1e9*i(vpulldown_w300_l130)
let pulldown_w150_l200_na  = -1e9*i(vpulldown_w150_l200)
let pulldown_w200_l200_na  = -1e9*i(vpulldown_w200_l200)
let pulldown_w300_l200_na  = -1e9*i(vpulldown_w300_l200)
let pulldown_w150_l300_na  = -1e9*i(vpulldown_w150_l300)
let pulldown_w200_l300_na  = -1e9*i(vpulldown_w200_l300)
let pulldown_w300_l300_na  = -1e9*i(vpulldown_w300_l300)
let pullup_w150_l130_na    = -1e9*i(vpullup_w150_l130)
let pullup_w150_l500_na    = -1e9*i(vpullup_w150_l500)
let pullup_w150_l1000_na   = -1e9*i(vpullup_w150_l1000)
let access_w300_l130_na    = -1e9*i(vaccess_w300_l130)
let access_w400_l130_na    = -1e9*i(vaccess_w400_l130)
let access_w500_l130_na    = -1e9*i(vaccess_w500_l130)
let readstack_w500_l130_na = -1e9*i(vreadstack_w500_l130)

print pulldown_w150_l130_na pulldown_w200_l130_na pulldown_w300_l130_na
print pulldown_w150_l200_na pulldown_w200_l200_na pulldown_w300_l200_na
print pulldown_w150_l300_na pulldown_w200_l300_na pulldown_w300_l300_na
print pullup_w150_l130_na pullup_w150_l500_na pullup_w150_l1000_na
print access_w300_l130_na access_w400_l130_na access_w500_l130_na
print readstack_w500_l130_na
.endc

.end
