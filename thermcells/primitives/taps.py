"""Tap styles and the contact cut, shared by the guard ring and the well ties between transistor rows."""

# tap, its contact, and the net each style ties to by default
STYLES = {
    "psub": ("ptap", "ptap_contact", "vss"),
    "nwell": ("ntap", "ntap_contact", "vdd"),
}

CUT_NM = 170
