# andbias: layout primitives for sky130A, drawn in Magic.

package provide andbias 0.1
foreach part {rules draw pattern bins spice ring mosarray mirror diffpair divider bench check biasbus tile} {
    package require andbias::$part
}
package require andbias::pnparray
