magic
<< metal1 >>
rect 0 0 96
<< end >>
