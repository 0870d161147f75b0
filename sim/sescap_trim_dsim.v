// sescap_trim_dsim: the trim decoder's routed gate netlist (module sescap_trim of the
// flow's 6_final.v) with one scalar port a bit, for ngspice's d_cosim (Icarus, ivlng):
// the bridge maps the XSPICE element's inputs and then its outputs onto the top
// module's ports in their order, and served vector ports wrongly here. The order is
// trim5..trim0, then sel_n63..sel_n0, as spice/sescap_trim_dsim.spice calls them.
// Simulation only; compiled by `make netlist` (mk/flow.mk) into build/dsim/.
`timescale 1ns / 1ps
module sescap_trim_dsim (
    trim5, trim4, trim3, trim2, trim1, trim0,
    sel_n63, sel_n62, sel_n61, sel_n60, sel_n59, sel_n58, sel_n57, sel_n56,
    sel_n55, sel_n54, sel_n53, sel_n52, sel_n51, sel_n50, sel_n49, sel_n48,
    sel_n47, sel_n46, sel_n45, sel_n44, sel_n43, sel_n42, sel_n41, sel_n40,
    sel_n39, sel_n38, sel_n37, sel_n36, sel_n35, sel_n34, sel_n33, sel_n32,
    sel_n31, sel_n30, sel_n29, sel_n28, sel_n27, sel_n26, sel_n25, sel_n24,
    sel_n23, sel_n22, sel_n21, sel_n20, sel_n19, sel_n18, sel_n17, sel_n16,
    sel_n15, sel_n14, sel_n13, sel_n12, sel_n11, sel_n10, sel_n9, sel_n8,
    sel_n7, sel_n6, sel_n5, sel_n4, sel_n3, sel_n2, sel_n1, sel_n0
);
  input trim5, trim4, trim3, trim2, trim1, trim0;
  output
    sel_n63, sel_n62, sel_n61, sel_n60, sel_n59, sel_n58, sel_n57, sel_n56,
    sel_n55, sel_n54, sel_n53, sel_n52, sel_n51, sel_n50, sel_n49, sel_n48,
    sel_n47, sel_n46, sel_n45, sel_n44, sel_n43, sel_n42, sel_n41, sel_n40,
    sel_n39, sel_n38, sel_n37, sel_n36, sel_n35, sel_n34, sel_n33, sel_n32,
    sel_n31, sel_n30, sel_n29, sel_n28, sel_n27, sel_n26, sel_n25, sel_n24,
    sel_n23, sel_n22, sel_n21, sel_n20, sel_n19, sel_n18, sel_n17, sel_n16,
    sel_n15, sel_n14, sel_n13, sel_n12, sel_n11, sel_n10, sel_n9, sel_n8,
    sel_n7, sel_n6, sel_n5, sel_n4, sel_n3, sel_n2, sel_n1, sel_n0;
  sescap_trim dec (
      .trim({trim5, trim4, trim3, trim2, trim1, trim0}),
      .sel_n({
        sel_n63, sel_n62, sel_n61, sel_n60, sel_n59, sel_n58, sel_n57, sel_n56,
        sel_n55, sel_n54, sel_n53, sel_n52, sel_n51, sel_n50, sel_n49, sel_n48,
        sel_n47, sel_n46, sel_n45, sel_n44, sel_n43, sel_n42, sel_n41, sel_n40,
        sel_n39, sel_n38, sel_n37, sel_n36, sel_n35, sel_n34, sel_n33, sel_n32,
        sel_n31, sel_n30, sel_n29, sel_n28, sel_n27, sel_n26, sel_n25, sel_n24,
        sel_n23, sel_n22, sel_n21, sel_n20, sel_n19, sel_n18, sel_n17, sel_n16,
        sel_n15, sel_n14, sel_n13, sel_n12, sel_n11, sel_n10, sel_n9, sel_n8,
        sel_n7, sel_n6, sel_n5, sel_n4, sel_n3, sel_n2, sel_n1, sel_n0
      })
  );
endmodule
