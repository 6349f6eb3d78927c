namespace eval mold::cells {
    # Each cell of the tool in one place: the ports of its schematic, its
    # devices as {name drain gate source body model width}, the sizing
    # options that define it, the writer of its bitcell schematic, its
    # instance in the sweep's circuit, the figures that its sweep gives
    # beyond those of the 6T, its sizing file, the signoff rows that the
    # selector writes, its signoff configuration and datasheet, the
    # selector's default pick and its leaves with the procedures of
    # mold/magic that draw them.
    variable table {
        sram6t {
            ports {BL BLB WL VDD VSS}
            devices {
                XPGL Q WL BL VSS sg13_lv_nmos pg
                XPDL Q QB VSS VSS sg13_lv_nmos pd
                XPUL Q QB VDD VDD sg13_lv_pmos pu
                XPGR QB WL BLB VSS sg13_lv_nmos pg
                XPDR QB Q VSS VSS sg13_lv_nmos pd
                XPUR QB Q VDD VDD sg13_lv_pmos pu
            }
            sizing {-beta -pu -wpg -l}
            writer mold::schematic::sram6t_bitcell
            instance {xdut bl blb wl vdd 0 sram6t_bitcell}
            figures {}
            sizing_file sizing/sram6t.tcl
            rows_file signoff/selection.toml
            signoff signoff/sram6t.toml
            datasheet doc/datasheet.md
            pick snm
            leaves {sram6t_bitcell draw_bitcell sram6t_edge draw_edge sram6t_strap draw_strap sram6t_edge_row draw_edge_row}
        }
        sram8t {
            ports {WBL WBLB RBL WWL RWL VDD VSS}
            devices {
                XPGL Q WWL WBL VSS sg13_lv_nmos pg
                XPDL Q QB VSS VSS sg13_lv_nmos pd
                XPUL Q QB VDD VDD sg13_lv_pmos pu
                XPGR QB WWL WBLB VSS sg13_lv_nmos pg
                XPDR QB Q VSS VSS sg13_lv_nmos pd
                XPUR QB Q VDD VDD sg13_lv_pmos pu
                XRPD RX QB VSS VSS sg13_lv_nmos wread
                XRPG RBL RWL RX VSS sg13_lv_nmos wread
            }
            sizing {-beta -pu -wpg -l -wread}
            writer mold::schematic::sram8t_bitcell
            instance {vrbl rbl 0 {rbl_level * vdd}
vrwl rwl 0 {read_word * vdd}
xdut bl blb rbl wl rwl vdd 0 sram8t_bitcell}
            figures {read_current_ua rbl_leakage_pa}
            sizing_file sizing/sram8t.tcl
            rows_file signoff/sram8t.selection.toml
            signoff signoff/sram8t.toml
            datasheet doc/sram8t_datasheet.md
            pick area
            leaves {}
        }
    }
}

# The names of the cells.
proc mold::cells::names {} {
    variable table
    return [dict keys $table]
}

# One entry of a cell, refusing a cell that the tool does not know.
proc mold::cells::get {cell key} {
    variable table
    if {![dict exists $table $cell]} {
        error "-cell: '$cell' is not a cell of mold; the cells are [join [names] {, }]"
    }
    return [dict get $table $cell $key]
}
