magic
<< metal1 >>
rect 0 0 9.6 680
<< end >>
