* digital output loads
cdata0 data0 0 10f
cdata1 data1 0 10f
cdata2 data2 0 10f
cdata3 data3 0 10f
cdata4 data4 0 10f
cdata5 data5 0 10f
cdata6 data6 0 10f
cdata7 data7 0 10f
cdata8 data8 0 10f
cdata9 data9 0 10f
cvalid valid 0 10f
cready ready 0 10f
