known answer: 1k and 20f low-pass with a 1k supply load, as written by the step bench in its short form
vcc vcc 0 3.3
vvss vss 0 0
rsupply vcc sig 1k
rdivider_top vcc half 10k
rdivider_bottom half vss 10k

vsig sig 0 dc 0 pwl(
+ 0 -0.08 1e-09 -0.08 1.001e-09 0.08 1.002e-09 0.08 
+ 1.0022440369086e-09 0.08 1.00251785082359e-09 0.08 1.00282507508925e-09 0.08 1.00316978638492e-09 0.08 
+ 1.00355655882008e-09 0.08 1.00399052462994e-09 0.08 1.00447744227714e-09 0.08 1.00502377286302e-09 0.08 
+ 1.00563676586253e-09 0.08 1.00632455532034e-09 0.08 1.00709626778467e-09 0.08 1.00796214341107e-09 0.08 
+ 1.00893367184302e-09 0.08 1.01002374467255e-09 0.08 1.01124682650381e-09 0.08 1.0126191468896e-09 0.08 
+ 1.01415891568768e-09 0.08 1.01588656469449e-09 0.08 1.01782501876268e-09 0.08 1.02e-09 0.08 
+ 1.02244036908604e-09 0.08 1.02517850823588e-09 0.08 1.02825075089246e-09 0.08 1.03169786384922e-09 0.08 
+ 1.03556558820078e-09 0.08 1.03990524629938e-09 0.08 1.04477442277137e-09 0.08 1.05023772863019e-09 0.08 
+ 1.05636765862529e-09 0.08 1.06324555320337e-09 0.08 1.07096267784672e-09 0.08 1.0796214341107e-09 0.08 
+ 1.08933671843019e-09 0.08 1.10023744672545e-09 0.08 1.11246826503807e-09 0.08 1.12619146889604e-09 0.08 
+ 1.14158915687683e-09 0.08 1.15886564694486e-09 0.08 1.17825018762675e-09 0.08 1.2e-09 0.08 
+ 1.22440369086039e-09 0.08 1.25178508235883e-09 0.08 1.28250750892455e-09 0.08 1.31697863849222e-09 0.08 
+ 1.35565588200778e-09 0.08 1.39905246299378e-09 0.08 1.44774422771367e-09 0.08 1.50237728630192e-09 0.08 
+ 1.56367658625289e-09 0.08 1.63245553203368e-09 0.08 1.70962677846715e-09 0.08 1.79621434110699e-09 0.08 
+ 1.89336718430193e-09 0.08 2.00237446725454e-09 0.08 2.1246826503807e-09 0.08 2.26191468896039e-09 0.08 
+ 2.41589156876828e-09 0.08 2.58865646944856e-09 0.08 2.78250187626749e-09 0.08 3e-09 0.08 
+ 3.24403690860393e-09 0.08 3.51785082358833e-09 0.08 3.82507508924551e-09 0.08 4.16978638492223e-09 0.08 
+ 4.55655882007785e-09 0.08 4.99052462993776e-09 0.08 5.47744227713668e-09 0.08 6.02377286301916e-09 0.08 
+ 6.63676586252891e-09 0.08 7.32455532033676e-09 0.08 8.09626778467151e-09 0.08 8.96214341106995e-09 0.08 
+ 9.93367184301926e-09 0.08 1.10237446725454e-08 0.08 1.2246826503807e-08 0.08 1.36191468896039e-08 0.08 
+ 1.51589156876828e-08 0.08 1.68865646944856e-08 0.08 1.88250187626749e-08 0.08 2.1e-08 0.08 
+ 2.34403690860393e-08 0.08 2.61785082358833e-08 0.08 2.92507508924551e-08 0.08 3.26978638492223e-08 0.08 
+ 3.65655882007785e-08 0.08 4.09052462993776e-08 0.08 4.57744227713668e-08 0.08 5.12377286301917e-08 0.08 
+ 5.73676586252891e-08 0.08 6.42455532033676e-08 0.08 7.19626778467151e-08 0.08 8.06214341106994e-08 0.08 
+ 9.03367184301927e-08 0.08 1.01237446725454e-07 0.08 1.1346826503807e-07 0.08 1.27191468896039e-07 0.08 
+ 1.42589156876827e-07 0.08 1.59865646944856e-07 0.08 1.79250187626749e-07 0.08 2.01e-07 0.08 
+ 2.01001e-07 -0.08 2.01002e-07 -0.08 2.01002244036909e-07 -0.08 2.01002517850824e-07 -0.08 
+ 2.01002825075089e-07 -0.08 2.01003169786385e-07 -0.08 2.0100355655882e-07 -0.08 2.0100399052463e-07 -0.08 
+ 2.01004477442277e-07 -0.08 2.01005023772863e-07 -0.08 2.01005636765863e-07 -0.08 2.0100632455532e-07 -0.08 
+ 2.01007096267785e-07 -0.08 2.01007962143411e-07 -0.08 2.01008933671843e-07 -0.08 2.01010023744673e-07 -0.08 
+ 2.01011246826504e-07 -0.08 2.0101261914689e-07 -0.08 2.01014158915688e-07 -0.08 2.01015886564694e-07 -0.08 
+ 2.01017825018763e-07 -0.08 2.0102e-07 -0.08 2.01022440369086e-07 -0.08 2.01025178508236e-07 -0.08 
+ 2.01028250750892e-07 -0.08 2.01031697863849e-07 -0.08 2.01035565588201e-07 -0.08 2.01039905246299e-07 -0.08 
+ 2.01044774422771e-07 -0.08 2.0105023772863e-07 -0.08 2.01056367658625e-07 -0.08 2.01063245553203e-07 -0.08 
+ 2.01070962677847e-07 -0.08 2.01079621434111e-07 -0.08 2.0108933671843e-07 -0.08 2.01100237446725e-07 -0.08 
+ 2.01112468265038e-07 -0.08 2.01126191468896e-07 -0.08 2.01141589156877e-07 -0.08 2.01158865646945e-07 -0.08 
+ 2.01178250187627e-07 -0.08 2.012e-07 -0.08 2.0122440369086e-07 -0.08 2.01251785082359e-07 -0.08 
+ 2.01282507508925e-07 -0.08 2.01316978638492e-07 -0.08 2.01355655882008e-07 -0.08 2.01399052462994e-07 -0.08 
+ 2.01447744227714e-07 -0.08 2.01502377286302e-07 -0.08 2.01563676586253e-07 -0.08 2.01632455532034e-07 -0.08 
+ 2.01709626778467e-07 -0.08 2.01796214341107e-07 -0.08 2.01893367184302e-07 -0.08 2.02002374467255e-07 -0.08 
+ 2.02124682650381e-07 -0.08 2.0226191468896e-07 -0.08 2.02415891568768e-07 -0.08 2.02588656469449e-07 -0.08 
+ 2.02782501876267e-07 -0.08 2.03e-07 -0.08 2.03244036908604e-07 -0.08 2.03517850823588e-07 -0.08 
+ 2.03825075089246e-07 -0.08 2.04169786384922e-07 -0.08 2.04556558820078e-07 -0.08 2.04990524629938e-07 -0.08 
+ 2.05477442277137e-07 -0.08 2.06023772863019e-07 -0.08 2.06636765862529e-07 -0.08 2.07324555320337e-07 -0.08 
+ 2.08096267784671e-07 -0.08 2.0896214341107e-07 -0.08 2.09933671843019e-07 -0.08 2.11023744672545e-07 -0.08 
+ 2.12246826503807e-07 -0.08 2.13619146889604e-07 -0.08 2.15158915687683e-07 -0.08 2.16886564694486e-07 -0.08 
+ 2.18825018762675e-07 -0.08 2.21e-07 -0.08 2.23440369086039e-07 -0.08 2.26178508235883e-07 -0.08 
+ 2.29250750892455e-07 -0.08 2.32697863849222e-07 -0.08 2.36565588200778e-07 -0.08 2.40905246299378e-07 -0.08 
+ 2.45774422771367e-07 -0.08 2.51237728630192e-07 -0.08 2.57367658625289e-07 -0.08 2.64245553203368e-07 -0.08 
+ 2.71962677846715e-07 -0.08 2.80621434110699e-07 -0.08 2.90336718430193e-07 -0.08 3.01237446725454e-07 -0.08 
+ 3.1346826503807e-07 -0.08 3.27191468896039e-07 -0.08 3.42589156876827e-07 -0.08 3.59865646944856e-07 -0.08 
+ 3.79250187626749e-07 -0.08 4.01e-07 -0.08 
+ )
rlow sig out 1k
clow out 0 20f

.option klu seed=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let isupply = -i(vcc)
let vce_qa = v(half) - v(vss)
let vce_qb = v(vcc) - v(sig)
wrdata step_op.dat isupply vce_qa vce_qb

tran 10n 401n
let isupply = -i(vcc)
let vce_qa = v(half) - v(vss)
let vce_qb = v(vcc) - v(sig)
wrdata step_full.dat v(sig) v(out) isupply vce_qa vce_qb

alter @vsig[pwl] = [
+ 0 -0.004 1e-09 -0.004 1.001e-09 0.004 1.002e-09 0.004 
+ 1.0020942570961e-09 0.004 1.00219295639229e-09 0.004 1.00229630724299e-09 0.004 1.00240452886923e-09 0.004 
+ 1.00251785082359e-09 0.004 1.00263651347711e-09 0.004 1.00276076852921e-09 0.004 1.00289087954149e-09 0.004 
+ 1.00302712249687e-09 0.004 1.00316978638492e-09 0.004 1.00331917381488e-09 0.004 1.0034756016575e-09 0.004 
+ 1.00363940171722e-09 0.004 1.00381092143593e-09 0.004 1.00399052462994e-09 0.004 1.00417859226171e-09 0.004 
+ 1.0043755232479e-09 0.004 1.00458173530554e-09 0.004 1.00479766583804e-09 0.004 1.00502377286302e-09 0.004 
+ 1.00526053598379e-09 0.004 1.00550845740668e-09 0.004 1.00576806300625e-09 0.004 1.0060399034408e-09 0.004 
+ 1.00632455532034e-09 0.004 1.00662262242965e-09 0.004 1.00693473700905e-09 0.004 1.0072615610954e-09 0.004 
+ 1.00760378792641e-09 0.004 1.00796214341107e-09 0.004 1.00833738766941e-09 0.004 1.0087303166448e-09 0.004 
+ 1.0091417637923e-09 0.004 1.00957260184645e-09 0.004 1.01002374467255e-09 0.004 1.010496149205e-09 0.004 
+ 1.01099081747715e-09 0.004 1.01150879874674e-09 0.004 1.01205119172149e-09 0.004 1.0126191468896e-09 0.004 
+ 1.01321386896015e-09 0.004 1.01383661941838e-09 0.004 1.0144887192015e-09 0.004 1.01517155150058e-09 0.004 
+ 1.01588656469449e-09 0.004 1.01663527542205e-09 0.004 1.01741927179912e-09 0.004 1.01824021678712e-09 0.004 
+ 1.01909985172043e-09 0.004 1.02e-09 0.004 1.02094257096102e-09 0.004 1.02192956392286e-09 0.004 
+ 1.02296307242994e-09 0.004 1.02404528869235e-09 0.004 1.02517850823588e-09 0.004 1.02636513477113e-09 0.004 
+ 1.02760768529206e-09 0.004 1.02890879541492e-09 0.004 1.03027122496872e-09 0.004 1.03169786384922e-09 0.004 
+ 1.03319173814875e-09 0.004 1.03475601657499e-09 0.004 1.0363940171722e-09 0.004 1.03810921435927e-09 0.004 
+ 1.03990524629938e-09 0.004 1.04178592261708e-09 0.004 1.04375523247899e-09 0.004 1.04581735305536e-09 0.004 
+ 1.04797665838039e-09 0.004 1.05023772863019e-09 0.004 1.05260535983791e-09 0.004 1.05508457406676e-09 0.004 
+ 1.05768063006253e-09 0.004 1.06039903440804e-09 0.004 1.06324555320337e-09 0.004 1.06622622429652e-09 0.004 
+ 1.06934737009051e-09 0.004 1.07261561095402e-09 0.004 1.07603787926411e-09 0.004 1.0796214341107e-09 0.004 
+ 1.08337387669407e-09 0.004 1.08730316644803e-09 0.004 1.09141763792298e-09 0.004 1.09572601846453e-09 0.004 
+ 1.10023744672545e-09 0.004 1.10496149204995e-09 0.004 1.10990817477153e-09 0.004 1.11508798746743e-09 0.004 
+ 1.12051191721487e-09 0.004 1.12619146889604e-09 0.004 1.13213868960152e-09 0.004 1.13836619418379e-09 0.004 
+ 1.144887192015e-09 0.004 1.15171551500584e-09 0.004 1.15886564694486e-09 0.004 1.16635275422053e-09 0.004 
+ 1.17419271799122e-09 0.004 1.18240216787118e-09 0.004 1.19099851720429e-09 0.004 1.2e-09 0.004 
+ 1.20942570961018e-09 0.004 1.21929563922864e-09 0.004 1.22963072429938e-09 0.004 1.24045288692348e-09 0.004 
+ 1.25178508235883e-09 0.004 1.26365134771128e-09 0.004 1.27607685292058e-09 0.004 1.28908795414919e-09 0.004 
+ 1.30271224968724e-09 0.004 1.31697863849222e-09 0.004 1.33191738148751e-09 0.004 1.34756016574988e-09 0.004 
+ 1.363940171722e-09 0.004 1.38109214359265e-09 0.004 1.39905246299378e-09 0.004 1.41785922617081e-09 0.004 
+ 1.43755232478991e-09 0.004 1.45817353055355e-09 0.004 1.4797665838039e-09 0.004 1.50237728630192e-09 0.004 
+ 1.52605359837908e-09 0.004 1.55084574066763e-09 0.004 1.57680630062532e-09 0.004 1.6039903440804e-09 0.004 
+ 1.63245553203368e-09 0.004 1.66226224296518e-09 0.004 1.69347370090506e-09 0.004 1.7261561095402e-09 0.004 
+ 1.76037879264112e-09 0.004 1.79621434110699e-09 0.004 1.83373876694067e-09 0.004 1.87303166448033e-09 0.004 
+ 1.91417637922975e-09 0.004 1.95726018464528e-09 0.004 2.00237446725454e-09 0.004 2.04961492049955e-09 0.004 
+ 2.09908174771525e-09 0.004 2.15087987467431e-09 0.004 2.20511917214872e-09 0.004 2.26191468896039e-09 0.004 
+ 2.32138689601519e-09 0.004 2.38366194183787e-09 0.004 2.44887192014998e-09 0.004 2.5e-09 0.004 
+ 2.501e-09 -0.004 2.502e-09 -0.004 2.5020942570961e-09 -0.004 2.50219295639229e-09 -0.004 
+ 2.50229630724299e-09 -0.004 2.50240452886923e-09 -0.004 2.50251785082359e-09 -0.004 2.50263651347711e-09 -0.004 
+ 2.50276076852921e-09 -0.004 2.50289087954149e-09 -0.004 2.50302712249687e-09 -0.004 2.50316978638492e-09 -0.004 
+ 2.50331917381488e-09 -0.004 2.5034756016575e-09 -0.004 2.50363940171722e-09 -0.004 2.50381092143593e-09 -0.004 
+ 2.50399052462994e-09 -0.004 2.50417859226171e-09 -0.004 2.5043755232479e-09 -0.004 2.50458173530554e-09 -0.004 
+ 2.50479766583804e-09 -0.004 2.50502377286302e-09 -0.004 2.50526053598379e-09 -0.004 2.50550845740668e-09 -0.004 
+ 2.50576806300625e-09 -0.004 2.5060399034408e-09 -0.004 2.50632455532034e-09 -0.004 2.50662262242965e-09 -0.004 
+ 2.50693473700905e-09 -0.004 2.5072615610954e-09 -0.004 2.50760378792641e-09 -0.004 2.50796214341107e-09 -0.004 
+ 2.50833738766941e-09 -0.004 2.5087303166448e-09 -0.004 2.5091417637923e-09 -0.004 2.50957260184645e-09 -0.004 
+ 2.51002374467255e-09 -0.004 2.510496149205e-09 -0.004 2.51099081747715e-09 -0.004 2.51150879874674e-09 -0.004 
+ 2.51205119172149e-09 -0.004 2.5126191468896e-09 -0.004 2.51321386896015e-09 -0.004 2.51383661941838e-09 -0.004 
+ 2.5144887192015e-09 -0.004 2.51517155150058e-09 -0.004 2.51588656469449e-09 -0.004 2.51663527542205e-09 -0.004 
+ 2.51741927179912e-09 -0.004 2.51824021678712e-09 -0.004 2.51909985172043e-09 -0.004 2.52e-09 -0.004 
+ 2.52094257096102e-09 -0.004 2.52192956392286e-09 -0.004 2.52296307242994e-09 -0.004 2.52404528869235e-09 -0.004 
+ 2.52517850823588e-09 -0.004 2.52636513477113e-09 -0.004 2.52760768529206e-09 -0.004 2.52890879541492e-09 -0.004 
+ 2.53027122496872e-09 -0.004 2.53169786384922e-09 -0.004 2.53319173814875e-09 -0.004 2.53475601657499e-09 -0.004 
+ 2.5363940171722e-09 -0.004 2.53810921435927e-09 -0.004 2.53990524629938e-09 -0.004 2.54178592261708e-09 -0.004 
+ 2.54375523247899e-09 -0.004 2.54581735305536e-09 -0.004 2.54797665838039e-09 -0.004 2.55023772863019e-09 -0.004 
+ 2.55260535983791e-09 -0.004 2.55508457406676e-09 -0.004 2.55768063006253e-09 -0.004 2.56039903440804e-09 -0.004 
+ 2.56324555320337e-09 -0.004 2.56622622429652e-09 -0.004 2.56934737009051e-09 -0.004 2.57261561095402e-09 -0.004 
+ 2.57603787926411e-09 -0.004 2.5796214341107e-09 -0.004 2.58337387669407e-09 -0.004 2.58730316644803e-09 -0.004 
+ 2.59141763792298e-09 -0.004 2.59572601846453e-09 -0.004 2.60023744672545e-09 -0.004 2.60496149204995e-09 -0.004 
+ 2.60990817477152e-09 -0.004 2.61508798746743e-09 -0.004 2.62051191721487e-09 -0.004 2.62619146889604e-09 -0.004 
+ 2.63213868960152e-09 -0.004 2.63836619418379e-09 -0.004 2.644887192015e-09 -0.004 2.65171551500584e-09 -0.004 
+ 2.65886564694486e-09 -0.004 2.66635275422053e-09 -0.004 2.67419271799122e-09 -0.004 2.68240216787118e-09 -0.004 
+ 2.69099851720429e-09 -0.004 2.7e-09 -0.004 2.70942570961018e-09 -0.004 2.71929563922864e-09 -0.004 
+ 2.72963072429938e-09 -0.004 2.74045288692348e-09 -0.004 2.75178508235883e-09 -0.004 2.76365134771128e-09 -0.004 
+ 2.77607685292058e-09 -0.004 2.78908795414919e-09 -0.004 2.80271224968724e-09 -0.004 2.81697863849222e-09 -0.004 
+ 2.83191738148751e-09 -0.004 2.84756016574988e-09 -0.004 2.863940171722e-09 -0.004 2.88109214359265e-09 -0.004 
+ 2.89905246299378e-09 -0.004 2.91785922617081e-09 -0.004 2.93755232478991e-09 -0.004 2.95817353055355e-09 -0.004 
+ 2.9797665838039e-09 -0.004 3.00237728630192e-09 -0.004 3.02605359837908e-09 -0.004 3.05084574066763e-09 -0.004 
+ 3.07680630062532e-09 -0.004 3.1039903440804e-09 -0.004 3.13245553203368e-09 -0.004 3.16226224296518e-09 -0.004 
+ 3.19347370090506e-09 -0.004 3.2261561095402e-09 -0.004 3.26037879264112e-09 -0.004 3.29621434110699e-09 -0.004 
+ 3.33373876694067e-09 -0.004 3.37303166448033e-09 -0.004 3.41417637922975e-09 -0.004 3.45726018464528e-09 -0.004 
+ 3.50237446725454e-09 -0.004 3.54961492049955e-09 -0.004 3.59908174771525e-09 -0.004 3.65087987467431e-09 -0.004 
+ 3.70511917214872e-09 -0.004 3.76191468896039e-09 -0.004 3.82138689601519e-09 -0.004 3.88366194183787e-09 -0.004 
+ 3.94887192014998e-09 -0.004 4e-09 -0.004 
+ ]
tran 100p 4n
wrdata step_small.dat v(sig) v(out)
.endc
.end
