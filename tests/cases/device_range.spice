* device-range cases: one line a case, read by tests/test_device_range.py
XOK1 d g s b sg13_lv_pmos w=96u l=1u ng=10
XOK2 d g s b sg13_lv_nmos w=0.75u l=10u
XWIDE d g s b sg13_lv_pmos w=96u l=1u ng=2
XLONG d g s b sg13_lv_pmos w=0.5u l=40u
XNARROW d g s b sg13_lv_nmos w=0.1u l=1u
XNOW d g s b sg13_lv_nmos l=1u
