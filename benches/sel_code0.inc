* The select lines of the reset code (0: sel_n32 low at vss, every other line high at the
* rail's 1.2 V) as an operating point's starting guess, for the decks whose decoder is at
* transistor level under Xdut (sescap): Newton's first iterations start from the decoder's
* settled outputs, and the loop's operating point took half the time at tt (24 s against
* 47 s, signoff sim loop). A guess only: the operating point is the circuit's own.
.nodeset v(xdut.sel_n0)=1.2 v(xdut.sel_n1)=1.2 v(xdut.sel_n2)=1.2 v(xdut.sel_n3)=1.2 v(xdut.sel_n4)=1.2 v(xdut.sel_n5)=1.2
.nodeset v(xdut.sel_n6)=1.2 v(xdut.sel_n7)=1.2 v(xdut.sel_n8)=1.2 v(xdut.sel_n9)=1.2 v(xdut.sel_n10)=1.2 v(xdut.sel_n11)=1.2
.nodeset v(xdut.sel_n12)=1.2 v(xdut.sel_n13)=1.2 v(xdut.sel_n14)=1.2 v(xdut.sel_n15)=1.2 v(xdut.sel_n16)=1.2 v(xdut.sel_n17)=1.2
.nodeset v(xdut.sel_n18)=1.2 v(xdut.sel_n19)=1.2 v(xdut.sel_n20)=1.2 v(xdut.sel_n21)=1.2 v(xdut.sel_n22)=1.2 v(xdut.sel_n23)=1.2
.nodeset v(xdut.sel_n24)=1.2 v(xdut.sel_n25)=1.2 v(xdut.sel_n26)=1.2 v(xdut.sel_n27)=1.2 v(xdut.sel_n28)=1.2 v(xdut.sel_n29)=1.2
.nodeset v(xdut.sel_n30)=1.2 v(xdut.sel_n31)=1.2 v(xdut.sel_n32)=0 v(xdut.sel_n33)=1.2 v(xdut.sel_n34)=1.2 v(xdut.sel_n35)=1.2
.nodeset v(xdut.sel_n36)=1.2 v(xdut.sel_n37)=1.2 v(xdut.sel_n38)=1.2 v(xdut.sel_n39)=1.2 v(xdut.sel_n40)=1.2 v(xdut.sel_n41)=1.2
.nodeset v(xdut.sel_n42)=1.2 v(xdut.sel_n43)=1.2 v(xdut.sel_n44)=1.2 v(xdut.sel_n45)=1.2 v(xdut.sel_n46)=1.2 v(xdut.sel_n47)=1.2
.nodeset v(xdut.sel_n48)=1.2 v(xdut.sel_n49)=1.2 v(xdut.sel_n50)=1.2 v(xdut.sel_n51)=1.2 v(xdut.sel_n52)=1.2 v(xdut.sel_n53)=1.2
.nodeset v(xdut.sel_n54)=1.2 v(xdut.sel_n55)=1.2 v(xdut.sel_n56)=1.2 v(xdut.sel_n57)=1.2 v(xdut.sel_n58)=1.2 v(xdut.sel_n59)=1.2
.nodeset v(xdut.sel_n60)=1.2 v(xdut.sel_n61)=1.2 v(xdut.sel_n62)=1.2 v(xdut.sel_n63)=1.2
