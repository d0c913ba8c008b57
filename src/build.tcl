# ============================================================================
# build.tcl    Magic batch driver that builds one cell
# ============================================================================
#
# Run from the repository root, with SAB_ARGS="name value ..." for
# arguments other than the recipe's defaults:
#   SAB_CELL=NAME magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc src/build.tcl

set root [pwd]
if {![info exists env(SAB_CELL)] || $env(SAB_CELL) eq ""} {
    puts stderr "build: SAB_CELL is not set"
    quit -noprompt
}
set cell $env(SAB_CELL)

# Recipe arguments as name value pairs, for trial builds away from the
# defaults
set arguments {}
if {[info exists env(SAB_ARGS)]} {
    set arguments $env(SAB_ARGS)
}
set recipe [file join $root cells $cell $cell.tcl]
set npn_dir [file join $root build npn]
set out_dir [file join $root build magic]
file mkdir $out_dir

foreach part {template draw rails devices grid sizing} {
    source [file join $root src $part.tcl]
}

set status 0
if {[catch {
    set template [::sab::template::read_file [file join $root tech template.tcl]]
    ::sab::grid::init $template
    if {![file readable $recipe]} {
        error "build: no recipe $recipe"
    }
    source $recipe

    drc off
    snap internal
    load $cell -silent
    ::sab::devices::load_npn $npn_dir 1
    load $cell
    $cell $template {*}$arguments
    select top cell
    property LEFclass CORE
    property LEFsite sab_site
    property LEFsymmetry "X Y"
    gds write [file join $out_dir $cell.gds]
    file mkdir [file join $root build lef]
    lef write [file join $out_dir $cell.lef]
    puts "build: wrote [file join $out_dir $cell.gds]"
} message]} {
    puts stderr "build: $cell failed: $message"
    puts stderr $::errorInfo
    set status 1
}

# Magic's quit has no exit code, so a failure is signalled by a marker file
if {$status} {
    set marker [open [file join $out_dir $cell.failed] w]
    puts $marker $message
    close $marker
} else {
    file delete -force [file join $out_dir $cell.failed]
}
quit -noprompt
