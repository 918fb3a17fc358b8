* receiver {name} on {node}, {edge} edge: {pieces}
e{name} {name}_copy 0 {node} 0 1
v{name} {name}_copy {name}_meter 0
c{name} {name}_meter 0 1f
b{name} {node} 0 i=i(v{name})*({scale})
