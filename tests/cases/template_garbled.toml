# ----------------------------------------------------------------------------
#  template_garbled.toml    template spec with an unclosed string
# ----------------------------------------------------------------------------

site           = "HvDoubleSite
site_width_um  = 0.48
row_height_um  = 3.78
height_um      = 7.56
