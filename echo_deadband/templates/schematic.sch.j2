v {* << header >>
xschem version=<< xschem_version >> file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
<% for text in texts -%>
T {<< text.body | xschem >>} << text.x | coordinate >> << text.y | coordinate >> 0 0 << text.size >> << text.size >> {}
<% endfor -%>
<% for item in placed -%>
C {<< item.symbol >>} << item.x | coordinate >> << item.y | coordinate >> 0 << item.flip >> {<< item.props | xschem >>}
<% endfor -%>
